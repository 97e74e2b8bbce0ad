.subckt tspc_divider_model vdd vss clock gate divided state3 state2 state1 state0
+ stage_delay=20p retime_delay=40p power=0.8e-3

* CLOCK GATE
ain_adc [clock gate] [clock_digital gate_digital] tspc_adc
agate [clock_digital gate_digital] gated_clock tspc_gate

* DIVIDE BY 16
* A ripple counter: each stage toggles when the one before it falls.
a0 s0_n gated_clock null null s0 s0_n tspc_stage
a1 s1_n s0_n null null s1 s1_n tspc_stage
a2 s2_n s1_n null null s2 s2_n tspc_stage
a3 s3_n s2_n null null s3 s3_n tspc_stage

* RETIMING
aretime s3 gated_clock null null divided_digital null tspc_retime
aout_dac [divided_digital s3 s2 s1 s0] [divided state3 state2 state1 state0] tspc_dac
.model tspc_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model tspc_gate d_and rise_delay=5p fall_delay=5p
.model tspc_stage d_dff clk_delay={stage_delay} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.model tspc_retime d_dff clk_delay={retime_delay} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.model tspc_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

* SUPPLY
Rsupply vdd vss {vdd*vdd/power}
.ends
