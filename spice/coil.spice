.subckt coil tank_p tank_n centre

* winding halves
lp tank_p wp {1n*coil_l_scale}
rp wp centre 1.963 tc1=3.9e-3
ln tank_n wn {1n*coil_l_scale}
rn wn centre 1.963 tc1=3.9e-3

* oxide and substrate at each end
cop tank_p sp 20f
rsp sp 0 500
con tank_n sn 20f
rsn sn 0 500

.ends coil
