.subckt vco_core_model vdd vss tank_p tank_n vctrl band3 band2 band1 band0 ibias
+ f_center=3.2e9 kvco=130e6 band_step=33e6 band_center=8 amplitude=0.5 power=5.5e-3

* BAND CODE
Bcode code vss V = 8*(v(band3,vss) > v(vdd,vss)/2) + 4*(v(band2,vss) > v(vdd,vss)/2)
+ + 2*(v(band1,vss) > v(vdd,vss)/2) + (v(band0,vss) > v(vdd,vss)/2)

* PHASE
* The node holds the phase in cycles away from f_center*time, so it stays small and the sine keeps
* its precision over microseconds. Set its start with .ic v(x<instance>.phase).
Cphase phase vss 1
Rphase phase vss 1e15
Bfrequency vss phase I = kvco*(v(vctrl,vss) - v(vdd,vss)/2) + band_step*(v(code,vss) - band_center)

* TANK
Btank_p tank_p_source vss V = v(vdd,vss) + amplitude*sin(6.283185307179586*(f_center*time + v(phase,vss)))
Btank_n tank_n_source vss V = v(vdd,vss) - amplitude*sin(6.283185307179586*(f_center*time + v(phase,vss)))
Rtank_p tank_p_source tank_p 10
Rtank_n tank_n_source tank_n 10

* BIAS AND SUPPLY
Rbias ibias vss 10k
Rsupply vdd vss {vdd*vdd/power}
.ends
