.subckt bias_model vdd vss enable vmid vcm ibias_vco ibias_sb ibias_sbr ibias_sspd ibias_div ibias_c2c
+ ibias_ref ibias_fll ibias_out
+ current=50e-6 edge=0.05

* REFERENCE LEVELS
Rmid_top vdd vmid 20k
Rmid_bottom vmid vss 20k
Rcm_top vdd vcm 40k
Rcm_bottom vcm vss 20k

* BIAS CURRENTS
* Every output is sourced from vdd, so the model's own draw stands in for the budget of bias.
Bvco vdd ibias_vco I = current*0.5*(1 + tanh((v(enable,vss) - v(vdd,vss)/2)/edge))
Bsb vdd ibias_sb I = current*0.5*(1 + tanh((v(enable,vss) - v(vdd,vss)/2)/edge))
Bsbr vdd ibias_sbr I = current*0.5*(1 + tanh((v(enable,vss) - v(vdd,vss)/2)/edge))
Bsspd vdd ibias_sspd I = current*0.5*(1 + tanh((v(enable,vss) - v(vdd,vss)/2)/edge))
Bdiv vdd ibias_div I = current*0.5*(1 + tanh((v(enable,vss) - v(vdd,vss)/2)/edge))
Bc2c vdd ibias_c2c I = current*0.5*(1 + tanh((v(enable,vss) - v(vdd,vss)/2)/edge))
Bref vdd ibias_ref I = current*0.5*(1 + tanh((v(enable,vss) - v(vdd,vss)/2)/edge))
Bfll vdd ibias_fll I = current*0.5*(1 + tanh((v(enable,vss) - v(vdd,vss)/2)/edge))
Bout vdd ibias_out I = current*0.5*(1 + tanh((v(enable,vss) - v(vdd,vss)/2)/edge))
.ends
