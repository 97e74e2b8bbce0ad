.subckt cml_to_cmos_model vdd vss in_p in_n out ibias
+ conversion_delay=70p power=1.0e-3

ain_adc [%vd(in_p in_n)] [in_digital] converter_adc
adelay in_digital out_digital converter_delay
aout_dac [out_digital] [out] converter_dac
.model converter_adc adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model converter_delay d_buffer rise_delay={conversion_delay} fall_delay={conversion_delay}
.model converter_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

* BIAS AND SUPPLY
Rbias ibias vss 10k
Rsupply vdd vss {vdd*vdd/power}
.ends
