.subckt loop_filter_model vdd vss vctrl vmid precharge
+ r=10k c1=80p c2=1.5p edge=0.05

* FILTER
Rzero vctrl zero {r}
C1 zero vss {c1}
C2 vctrl vss {c2}

* PRECHARGE
Bprecharge_vctrl vctrl vss I = 1e-3*(v(vctrl,vss) - v(vmid,vss))*0.5*(1 + tanh((v(precharge,vss) - v(vdd,vss)/2)/edge))
Bprecharge_zero zero vss I = 1e-3*(v(zero,vss) - v(vmid,vss))*0.5*(1 + tanh((v(precharge,vss) - v(vdd,vss)/2)/edge))
.ends
