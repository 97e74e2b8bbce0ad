.subckt lol_flop_model vdd vss lol_up lol_dn clear lol
+ power=0.05e-3

* Set by the level of either input while clear is low, so a pulse that begins during the clear still
* sets the flop with its tail. Held clear while clear is high.
ain_adc [lol_up lol_dn clear] [up_digital dn_digital clear_digital] lol_adc
aany [up_digital dn_digital] any lol_or
aclear_invert clear_digital clear_n lol_invert
aset [any clear_n] set lol_and
ahigh high lol_high
alatch set clear_digital high null null lol_digital null lol_latch
aout_dac [lol_digital] [lol] lol_dac
.model lol_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model lol_or d_or rise_delay=5p fall_delay=5p
.model lol_invert d_inverter rise_delay=5p fall_delay=5p
.model lol_and d_and rise_delay=5p fall_delay=5p
.model lol_high d_pullup load=1f
.model lol_latch d_srlatch sr_delay=20p enable_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.model lol_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

* SUPPLY
Rsupply vdd vss {vdd*vdd/power}
.ends
