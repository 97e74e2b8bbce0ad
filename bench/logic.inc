.subckt handover_logic vdd vss reference reset_n activity lol helper_enable_request
+ fll_enable sspd_enable activity_clear lol_clear

* INPUT BUFFERS
xin_reference reference_b reference vdd vss sg13g2_buf_2
xin_reset reset_b reset_n vdd vss sg13g2_buf_2
xin_activity activity_b activity vdd vss sg13g2_buf_2
xin_lol lol_b lol vdd vss sg13g2_buf_2
xin_request request_b helper_enable_request vdd vss sg13g2_buf_2

* ICARUS
* Port order is the module's: inputs, then outputs, each in declaration order. ivlng sets every input
* to 0 before time 0, so reset_n must fall after time 0 for the flops to see an edge. Icarus cannot be
* started twice in one ngspice process, so a deck with this instance uses no reset or alterparam.
aadc [reference_b reset_b activity_b lol_b request_b]
+ [reference_d reset_d activity_d lol_d request_d] handover_adc
alogic [reference_d reset_d activity_d lol_d request_d]
+ [fll_enable_d sspd_enable_d activity_clear_d lol_clear_d] handover_rtl
adac [fll_enable_d sspd_enable_d activity_clear_d lol_clear_d]
+ [fll_enable_a sspd_enable_a activity_clear_a lol_clear_a] handover_dac

* The bridges and the shim each default to 1 ns of delay, so every one is set here.
.model handover_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model handover_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sspd_handover.vvp"] delay=1p
.model handover_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

* OUTPUT BUFFERS
xout_fll fll_enable fll_enable_a vdd vss sg13g2_buf_2
xout_sspd sspd_enable sspd_enable_a vdd vss sg13g2_buf_2
xout_activity activity_clear activity_clear_a vdd vss sg13g2_buf_2
xout_lol lol_clear lol_clear_a vdd vss sg13g2_buf_2
.ends
