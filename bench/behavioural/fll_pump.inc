.subckt fll_pump_model vdd vss up dn enable vctrl ibias
+ current=100e-6 edge=0.05 power=0.1e-3

Bpump vss vctrl I = current*0.5*(1 + tanh((v(enable,vss) - v(vdd,vss)/2)/edge))
+ *0.5*(tanh((v(up,vss) - v(vdd,vss)/2)/edge) - tanh((v(dn,vss) - v(vdd,vss)/2)/edge))

* LOADS AND SUPPLY
Cup up vss 2f
Cdn dn vss 2f
Rbias ibias vss 10k
Rsupply vdd vss {vdd*vdd/power}
.ends
