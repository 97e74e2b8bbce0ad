.subckt sampler_buffer_model vdd vss in_p in_n out_p out_n sample_clock vmid ibias
+ saturation=0.3 gain=2.41 delay=20p power=0.9e-3

* LIMITING STAGE
* gain is set so that the crossing slope after the delay is 10 mV/ps for a 1 V peak tank.
Blimit limited vss V = saturation*tanh(gain*v(in_p,in_n))
Rdelay limited delayed 1k
Cdelay delayed vss {delay/1k}

* OUTPUTS
Bout_p out_p vss V = v(vmid,vss) + v(delayed,vss)/2
Bout_n out_n vss V = v(vmid,vss) - v(delayed,vss)/2

* LOADS AND SUPPLY
Cclock sample_clock vss 2f
Rbias ibias vss 10k
Rsupply vdd vss {vdd*vdd/power}
.ends
