.subckt ref_buffer_model vdd vss ref_in sample_clock pfd_reference ibias
+ edge=0.05 sharpening=12p replica_delay=185p power=0.4e-3

* SAMPLING EDGE
* Kept analog so that the sampling instant carries no event-time jitter.
Binvert sharp vss V = v(vdd,vss)*0.5*(1 - tanh((v(ref_in,vss) - v(vdd,vss)/2)/edge))
Rsharp sharp sample_clock 1k
Csharp sample_clock vss {sharpening/1k}

* PFD REFERENCE
aref_adc [ref_in] [ref_digital] ref_adc
aref_delay ref_digital pfd_reference_digital ref_replica
aref_dac [pfd_reference_digital] [pfd_reference] ref_dac
.model ref_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model ref_replica d_buffer rise_delay={replica_delay} fall_delay={replica_delay}
.model ref_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

* LOADS AND SUPPLY
Cref ref_in vss 5f
Rbias ibias vss 10k
Rsupply vdd vss {vdd*vdd/power}
.ends
