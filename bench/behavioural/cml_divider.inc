.subckt cml_divider_model vdd vss in_p in_n i_p i_n q_p q_n ibias
+ latch_delay=30p swing=0.4 power=2.0e-3

* DIVIDE BY 2
* I toggles on the rising crossing of in_p - in_n and Q takes I on the falling one, a quarter cycle later.
aclock_adc [%vd(in_p in_n)] [clock] divider_adc
aclock_invert clock clock_n divider_invert
ai i_n_digital clock null null i_digital i_n_digital divider_latch
aq i_digital clock_n null null q_digital q_n_digital divider_latch
aout_dac [i_digital i_n_digital q_digital q_n_digital] [i_p i_n q_p q_n] divider_dac
.model divider_adc adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model divider_invert d_inverter rise_delay=1p fall_delay=1p
.model divider_latch d_dff clk_delay={latch_delay} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.model divider_dac dac_bridge out_low={vdd - swing} out_high={vdd} out_undef={vdd - swing/2} t_rise=15p t_fall=15p

* BIAS AND SUPPLY
Rbias ibias vss 10k
Rsupply vdd vss {vdd*vdd/power}
.ends
