Behavioural loop of the 3.2 GHz sub-sampling PLL

* CASES
* Case A starts on the right lock point with the oscillator crossing offset after the sampling instant.
* reference_delay is that point at offset 0, found from an open-loop run of these models: the sb_p - sb_n
* rising crossing falls on the sampling instant and its divided edge lags pfd_reference by 2.5 ps.
* At 1.2 us case B steps the reference 0.3 % slower and one oscillator period earlier, which leaves the
* SSPD holding the neighbouring lock point while the helper sees 312.5 ps of phase error.
.param vdd=1.2
.param reference_delay=4.989n
.param offset=60p
.param step_time=1.2u
.param step_period=10.03n
.csparam step_time={step_time}
.csparam step_period={step_period}
.csparam step_delay={reference_delay - offset + step_time - 312.5p - step_time/10n*step_period}
.csparam step_high={vdd}

.include $ROOT/bench/behavioural/vco_core.inc
.include $ROOT/bench/behavioural/sampler_buffer.inc
.include $ROOT/bench/behavioural/sspd.inc
.include $ROOT/bench/behavioural/loop_filter.inc
.include $ROOT/bench/behavioural/cml_divider.inc
.include $ROOT/bench/behavioural/cml_to_cmos.inc
.include $ROOT/bench/behavioural/tspc_divider.inc
.include $ROOT/bench/behavioural/ref_buffer.inc
.include $ROOT/bench/behavioural/pfd.inc
.include $ROOT/bench/behavioural/discriminator.inc
.include $ROOT/bench/behavioural/fll_pump.inc
.include $ROOT/bench/behavioural/lol_flop.inc
.include $ROOT/bench/behavioural/bias.inc
.include $ROOT/bench/behavioural/output_buffer.inc
.include $ROOT/bench/logic.inc

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
vref ref_source 0 pulse(0 {vdd} {reference_delay - offset} 30p 30p 4.97n 10n)
rref ref_source ref_in 50

* LOGIC RESET
* ivlng starts every input at 0, so the reset must fall after time 0 for Icarus to see an edge.
vreset reset_source 0 pwl(0 {vdd} 0.503n {vdd} 0.553n 0 2.503n 0 2.553n {vdd})
rreset reset_source reset_n 1k

* STATIC CONTROLS
rband3 band3 vdd 2k
rband2 band2 vss 2k
rband1 band1 vss 2k
rband0 band0 vss 2k
rprecharge precharge vss 2k
rgate gate vdd 2k
rbias_enable bias_enable vdd 2k
rout_enable out_enable vdd 2k
rhelper helper_enable_request vdd 2k

* LOOP
xvco   vdd vss tank_p tank_n vctrl band3 band2 band1 band0 ibias_vco vco_core_model
xsb    vdd vss tank_p tank_n sb_p sb_n sample_clock vmid ibias_sb sampler_buffer_model
xsspd  vdd vss sb_p sb_n sample_clock ibias_sspd vcm sspd_enable vctrl sspd_model
xlf    vdd vss vctrl vmid precharge loop_filter_model
xsbr   vdd vss tank_p tank_n sbr_p sbr_n sample_clock vmid ibias_sbr sampler_buffer_model
xdiv   vdd vss sbr_p sbr_n div_i_p div_i_n div_q_p div_q_n ibias_div cml_divider_model
xc2c   vdd vss div_i_p div_i_n clock_1g6 ibias_c2c cml_to_cmos_model
xtspc  vdd vss clock_1g6 gate divided state3 state2 state1 state0 tspc_divider_model
xref   vdd vss ref_in sample_clock pfd_reference ibias_ref ref_buffer_model
xpfd   vdd vss pfd_reference divided up dn pfd_model
xdisc  vdd vss up dn up_out dn_out lol_up lol_dn discriminator_model
xfll   vdd vss up_out dn_out fll_enable vctrl ibias_fll fll_pump_model
xlol   vdd vss lol_up lol_dn lol_clear lol lol_flop_model
xact   vdd vss up_out dn_out activity_clear activity lol_flop_model
xbias  vdd vss bias_enable vmid vcm ibias_vco ibias_sb ibias_sbr ibias_sspd ibias_div ibias_c2c ibias_ref ibias_fll ibias_out bias_model
xout   vdd vss tank_p tank_n clk_out_p clk_out_n ibias_out out_enable output_buffer_model
xlogic vdd vss ref_in reset_n activity lol helper_enable_request fll_enable sspd_enable activity_clear lol_clear handover_logic

* PHY LOAD
cout_p clk_out_p vss 200f
cout_n clk_out_n vss 200f

.ic v(xvco.phase)=0 v(vctrl)={vdd/2} v(xlf.zero)={vdd/2}
.options method=trap
.save v(sample_clock) v(sb_p) v(sb_n) v(divided) v(up_out) v(dn_out) v(pfd_reference) v(vctrl)
+ v(sspd_enable) v(fll_enable) v(activity) v(lol) v(vdd) i(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* CASE A
stop when time > $&step_time
tran 6p 6.2u 0 6p
wrdata behavioural_loop_a.txt v(sample_clock) v(sb_p) v(sb_n) v(divided) v(up_out) v(dn_out) v(pfd_reference) v(vctrl) v(sspd_enable) v(fll_enable) v(vdd) i(vdd)
rusage trantime

* CASE B
delete all
* alter takes control variables in its list, not vectors
set high = "$&step_high"
set delay = "$&step_delay"
set period = "$&step_period"
alter vref pulse = [ 0 $high $delay 30p 30p 4.97n $period ]
resume
wrdata behavioural_loop_b.txt v(sample_clock) v(sb_p) v(sb_n) v(divided) v(up_out) v(dn_out) v(pfd_reference) v(vctrl) v(sspd_enable) v(fll_enable) v(vdd) i(vdd)
rusage trantime
.endc
.end
