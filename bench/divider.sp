* Divider chain from a sampler_buffer stand-in: cml_divider, cml_to_cmos and tspc_divider at 2.9, 3.5 and 3.2 GHz

.param fin=3.2e9
.param edge=80p

* SUPPLIES
* The chain's own supplies are kept apart so that their power can be read.
vcml supply_cml 0 {vdd}
vtspc supply_tspc 0 {vdd}
vaux vdd 0 {vdd}

* SAMPLER_BUFFER STAND-IN
* Each side swings 0.4 V below vdd in 80 ps, 10 mV/ps differential, through 100 ohm.
* The chain is clocked on the rising crossing of in_p - in_n (sbr_p - sbr_n at the top level).
vsp source_p 0 pulse({vdd-0.45} {vdd-0.05} 0 {edge} {edge} {0.5/fin-edge} {1/fin})
vsn source_n 0 pulse({vdd-0.05} {vdd-0.45} 0 {edge} {edge} {0.5/fin-edge} {1/fin})
rsp source_p in_p 100
rsn source_n in_n 100

* BIAS
ibdiv vdd ibias_div 50u
ibc2c vdd ibias_c2c 50u
ibquad vdd ibias_quad 50u

* CHAIN
xdiv supply_cml 0 in_p in_n div_i_p div_i_n div_q_p div_q_n ibias_div cml_divider
xc2c supply_cml 0 div_i_p div_i_n clock_1g6 ibias_c2c cml_to_cmos
xtspc supply_tspc 0 clock_1g6 gate divided state3 state2 state1 state0 tspc_divider

* LOADS
* Q gets a converter of its own, as I does. divided drives the pfd and one clock buffer of the logic.
xquad vdd 0 div_q_p div_q_n quadrature ibias_quad cml_to_cmos
xquadload quadrature_b quadrature vdd 0 sg13g2_inv_1
xpfdin divided_b divided vdd 0 sg13g2_inv_1
xlogic divided_buffered divided vdd 0 sg13g2_buf_2
xs3 state3_b state3 vdd 0 sg13g2_buf_1
xs2 state2_b state2 vdd 0 sg13g2_buf_1
xs1 state1_b state1 vdd 0 sg13g2_buf_1
xs0 state0_b state0 vdd 0 sg13g2_buf_1

* GATE
* Open from the start, shut three times at phases unrelated to the 1.6 GHz clock.
vgate gate_source 0 pwl(0 {vdd} 70.113n {vdd} 70.163n 0 77.377n 0 77.427n {vdd} 96.731n {vdd} 96.781n 0
+ 103.059n 0 103.109n {vdd} 119.871n {vdd} 119.921n 0)
xgate gate gate_source vdd 0 sg13g2_buf_2

.ic v(div_i_p)={vdd-0.1} v(div_i_n)={vdd-0.3} v(div_q_p)={vdd-0.1} v(div_q_n)={vdd-0.3}
.options method=trap

.control
set num_threads=1

* 3.2 GHz runs last, so its figures are the last ones printed
foreach frequency 2.9e9 3.5e9 3.2e9
  alterparam fin=$frequency
  reset
  tran 1p 126n 0 4p

  let half = v(vdd)[0]/2
  let input_ghz = $frequency/1e9
  let input_period = 1/$frequency
  echo "input_ghz = $&input_ghz"

  * CYCLES PER DIVIDED PERIOD
  * Four divided periods after the chain has settled; each must span 32 input periods.
  let in_diff = v(in_p)-v(in_n)
  let i_diff = v(div_i_p)-v(div_i_n)
  meas tran divided2 when v(divided)=$&half rise=2
  meas tran divided3 when v(divided)=$&half rise=3
  meas tran divided4 when v(divided)=$&half rise=4
  meas tran divided5 when v(divided)=$&half rise=5
  meas tran divided_last when v(divided)=$&half rise=6
  let cycles1 = (divided3-divided2)/input_period
  let cycles2 = (divided4-divided3)/input_period
  let cycles3 = (divided5-divided4)/input_period
  let cycles4 = (divided_last-divided5)/input_period
  compose cycles values $&cycles1 $&cycles2 $&cycles3 $&cycles4
  let cycles_per_divided = mean(cycles)
  let cycles_min = vecmin(cycles)
  let cycles_max = vecmax(cycles)
  echo "cycles_per_divided = $&cycles_per_divided"
  echo "cycles_min = $&cycles_min"
  echo "cycles_max = $&cycles_max"

  * DELAY
  * Traced back from the divided edge: the clock_1g6 edge before it, the I crossing before that,
  * and the rising crossing of in_p - in_n before that.
  let search = divided_last-2*input_period
  meas tran clock_edge when v(clock_1g6)=$&half rise=1 td=$&search
  let search = clock_edge-2*input_period
  meas tran i_edge when i_diff=0 rise=1 td=$&search
  let search = i_edge-input_period
  meas tran input_edge when in_diff=0 rise=1 td=$&search
  let delay_ps = (divided_last-input_edge)*1e12
  let latch_ps = (i_edge-input_edge)*1e12
  let converter_ps = (clock_edge-i_edge)*1e12
  echo "delay_ps = $&delay_ps"
  echo "latch_ps = $&latch_ps"
  echo "converter_ps = $&converter_ps"

  * POWER
  meas tran current_cml avg i(vcml) from=8n to=70n
  meas tran current_tspc avg i(vtspc) from=8n to=70n
  let power_cml_mw = -current_cml*v(vdd)[0]*1e3
  let power_tspc_mw = -current_tspc*v(vdd)[0]*1e3
  echo "power_cml_mw = $&power_cml_mw"
  echo "power_tspc_mw = $&power_tspc_mw"

  * GATE AND STATES
  * The state is read in the middle of each stop. Between two stops the logic's count,
  * 16 x (divided rising edges) + end state - start state, must equal the gated clock edges.
  let code = 8*(v(state3) gt half)+4*(v(state2) gt half)+2*(v(state1) gt half)+(v(state0) gt half)
  meas tran state_stop1 find code at=73.7n
  meas tran state_stop2 find code at=99.9n
  meas tran state_stop3 find code at=123n
  meas tran state_stop1_end find code at=77.3n
  meas tran state_stop2_end find code at=103n
  echo "state_stop1 = $&state_stop1"
  echo "state_stop2 = $&state_stop2"
  echo "state_stop3 = $&state_stop3"
  let state_drift = abs(state_stop1_end-state_stop1)+abs(state_stop2_end-state_stop2)
  echo "state_drift = $&state_drift"

  let points = length(time)
  let later = time[1,points-1]
  let gated_high = v(xtspc.gated) gt half
  let divided_high = v(divided) gt half
  let gated_rise = gated_high[1,points-1] gt gated_high[0,points-2]
  let divided_rise = divided_high[1,points-1] gt divided_high[0,points-2]
  let window1 = (later gt 73.7n) & (later lt 99.9n)
  let window2 = (later gt 99.9n) & (later lt 123n)
  let edges1 = floor(mean(gated_rise & window1)*length(later)+0.5)
  let edges2 = floor(mean(gated_rise & window2)*length(later)+0.5)
  let wraps1 = floor(mean(divided_rise & window1)*length(later)+0.5)
  let wraps2 = floor(mean(divided_rise & window2)*length(later)+0.5)
  let count1 = 16*wraps1+state_stop2-state_stop1
  let count2 = 16*wraps2+state_stop3-state_stop2
  echo "gated_edges_window1 = $&edges1"
  echo "count_window1 = $&count1"
  echo "gated_edges_window2 = $&edges2"
  echo "count_window2 = $&count2"
  let count_error = abs(count1-edges1)+abs(count2-edges2)
  echo "count_error = $&count_error"

  * Mean width of the gated pulses around each opening and shutting, against the pulses while
  * open. Each window starts and ends on a low clock, so a runt pulls the figure below 1.
  meas tran steady_start when v(xtspc.gated)=$&half fall=1 td=20n
  meas tran steady_end when v(xtspc.gated)=$&half fall=1 td=60n
  let steady = (later gt steady_start) & (later lt steady_end)
  let steady_pulses = mean(gated_rise & steady)*length(later)
  meas tran steady_high integ gated_high from=$&steady_start to=$&steady_end
  let steady_width = steady_high/steady_pulses
  let shortest = 1e6
  foreach moment 70.113n 96.731n 119.871n
    let window_end = $moment + 1.5n
    let search = $moment - 1.5n
    meas tran window_start when v(xtspc.gated)=$&half fall=1 td=$&search
    let around = (later gt window_start) & (later lt window_end)
    let pulses = mean(gated_rise & around)*length(later)
    meas tran high_time integ gated_high from=$&window_start to=$&window_end
    let width = high_time/pulses/steady_width
    if width < shortest
      let shortest = width
    end
  end
  foreach moment 77.377n 103.059n
    let window_start = $moment - 0.75n
    let search = $moment + 1n
    meas tran window_end when v(xtspc.gated)=$&half fall=1 td=$&search
    let around = (later gt window_start) & (later lt window_end)
    let pulses = mean(gated_rise & around)*length(later)
    meas tran high_time integ gated_high from=$&window_start to=$&window_end
    let width = high_time/pulses/steady_width
    if width < shortest
      let shortest = width
    end
  end
  let gated_pulse_ratio = shortest
  echo "gated_pulse_ratio = $&gated_pulse_ratio"
end
.endc

.end
