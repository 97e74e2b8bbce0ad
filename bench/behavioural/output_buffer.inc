.subckt output_buffer_model vdd vss in_p in_n out_p out_n ibias enable
+ swing=0.5 gain=3 edge=0.05 power=7.8e-3

Bout_p out_p_source vss V = v(vdd,vss) - swing*0.5*(1 - tanh(gain*v(in_p,in_n)))
+ *0.5*(1 + tanh((v(enable,vss) - v(vdd,vss)/2)/edge))
Bout_n out_n_source vss V = v(vdd,vss) - swing*0.5*(1 + tanh(gain*v(in_p,in_n)))
+ *0.5*(1 + tanh((v(enable,vss) - v(vdd,vss)/2)/edge))
Rout_p out_p_source out_p 50
Rout_n out_n_source out_n 50

* BIAS AND SUPPLY
Rbias ibias vss 10k
Rsupply vdd vss {vdd*vdd/power}
.ends
