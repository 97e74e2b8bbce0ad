.subckt pfd_model vdd vss reference feedback up dn
+ clock_delay=20p reset_delay=100p power=0.2e-3

ain_adc [reference feedback] [reference_digital feedback_digital] pfd_adc
ahigh high pfd_high
aup high reference_digital null reset up_digital null pfd_flop
adn high feedback_digital null reset dn_digital null pfd_flop

* RESET
* The delay in the reset AND keeps both outputs on long enough to avoid a dead zone of the PFD itself.
areset [up_digital dn_digital] reset pfd_reset
aout_dac [up_digital dn_digital] [up dn] pfd_dac
.model pfd_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model pfd_high d_pullup load=1f
.model pfd_flop d_dff clk_delay={clock_delay} set_delay=1p reset_delay=10p rise_delay=1p fall_delay=1p ic=0
.model pfd_reset d_and rise_delay={reset_delay} fall_delay=10p
.model pfd_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

* SUPPLY
Rsupply vdd vss {vdd*vdd/power}
.ends
