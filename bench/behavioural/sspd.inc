.subckt sspd_model vdd vss in_p in_n sample_clock ibias vcm enable vctrl
+ gm=7.5e-6 pulse_fraction=0.47 period=10n hold_capacitance=100f track_time=2p edge=0.05 power=0.5e-3

* TRACK AND HOLD
Btrack vss held I = hold_capacitance/track_time*(v(in_p,in_n) - v(held,vss))
+ *0.5*(1 + tanh((v(sample_clock,vss) - v(vdd,vss)/2)/edge))
Chold held vss {hold_capacitance}

* PULSER
* The timer counts nanoseconds of hold phase as volts and ends the pump pulse at pulse_fraction of the period.
Btimer vss timer I = 1e-3*0.5*(1 - tanh((v(sample_clock,vss) - v(vdd,vss)/2)/edge))
+ - 1*v(timer,vss)*0.5*(1 + tanh((v(sample_clock,vss) - v(vdd,vss)/2)/edge))
Ctimer timer vss 1p

* PUMP
Bpump vctrl vss I = gm*v(held,vss)*0.5*(1 - tanh((v(timer,vss) - pulse_fraction*period*1e9)/0.02))
+ *0.5*(1 - tanh((v(sample_clock,vss) - v(vdd,vss)/2)/edge))
+ *0.5*(1 + tanh((v(enable,vss) - v(vdd,vss)/2)/edge))

* LOADS AND SUPPLY
Cvcm vcm vss 2f
Cclock sample_clock vss 2f
Rbias ibias vss 10k
Rsupply vdd vss {vdd*vdd/power}
.ends
