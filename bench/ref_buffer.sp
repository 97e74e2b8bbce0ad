* Reference buffer: sampling edge, the replica sampler's lock, and the replica delay against the divider chain at 3.2 GHz

.param fin=3.2e9
.param edge=80p
.param bias=50u

* SUPPLIES
vref_supply supply_ref 0 {vdd}
vaux vdd 0 {vdd}

* REFERENCE
* 100 MHz from outside, 200 ps edges (10 to 90 %) through 50 ohm.
vref ref_source 0 pulse(0 {vdd} 2n 250p 250p 4.75n 10n)
rref ref_source ref_in 50

xdut supply_ref 0 ref_in sample_clock pfd_reference ibias_ref vcm ref_buffer
ibref vdd ibias_ref {bias}

* SAMPLER COMMON MODE
* As the bias block makes it, a third of vdd from rppd.
xvcm_top vdd vcm 0 rppd w=1e-6 l=76e-6 b=0 m=1
xvcm_bot vcm 0 0 rppd w=1e-6 l=38e-6 b=0 m=1
xvcm_cap vcm 0 cap_cmim w=26e-6 l=26e-6 m=1

* SAMPLE CLOCK AND PFD LOADS
* 60 fF for the sampling switches, their dummy, the pulser and two switched-capacitor references.
xsample_load sample_clock 0 cap_cmim w=6.3e-6 l=6.3e-6 m=1
xw_sample sample_clock 0 cparasitic c=20f
xpfdref reference_b pfd_reference vdd 0 sg13g2_inv_1
xw_pfdref pfd_reference 0 cparasitic c=5f

* DIVIDER CHAIN
* As in the divider bench. The chain follows the rising crossing of in_p - in_n.
vsp source_p 0 pulse({vdd-0.45} {vdd-0.05} 0 {edge} {edge} {0.5/fin-edge} {1/fin})
vsn source_n 0 pulse({vdd-0.05} {vdd-0.45} 0 {edge} {edge} {0.5/fin-edge} {1/fin})
rsp source_p in_p 100
rsn source_n in_n 100
ibdiv vdd ibias_div {bias}
ibc2c vdd ibias_c2c {bias}
ibquad vdd ibias_quad {bias}
xdiv vdd 0 in_p in_n div_i_p div_i_n div_q_p div_q_n ibias_div cml_divider
xc2c vdd 0 div_i_p div_i_n clock_1g6 ibias_c2c cml_to_cmos
xtspc vdd 0 clock_1g6 gate divided state3 state2 state1 state0 tspc_divider
xquad vdd 0 div_q_p div_q_n quadrature ibias_quad cml_to_cmos
xquadload quadrature_b quadrature vdd 0 sg13g2_inv_1
xpfddiv divided_b divided vdd 0 sg13g2_inv_1
xw_divided divided 0 cparasitic c=5f
xlogic divided_buffered divided vdd 0 sg13g2_buf_2
xs3 state3_b state3 vdd 0 sg13g2_buf_1
xs2 state2_b state2 vdd 0 sg13g2_buf_1
xs1 state1_b state1 vdd 0 sg13g2_buf_1
xs0 state0_b state0 vdd 0 sg13g2_buf_1
vgate gate_source 0 {vdd}
xgate gate gate_source vdd 0 sg13g2_buf_2

.ic v(div_i_p)={vdd-0.1} v(div_i_n)={vdd-0.3} v(div_q_p)={vdd-0.1} v(div_q_n)={vdd-0.3}
.options method=trap

.control
set num_threads=1

* The bias currents move together over corners; 50 uA runs last, so its figures are the last printed.
* The edge lock starts from its power-up state and is read at the eighth reference edge.
foreach current 35e-6 75e-6 50e-6
  alterparam bias=$current
  reset
  tran 1p 84n 0 4p
  rusage trantime

  let half = v(vdd)[0]/2
  let bias_ua = $current*1e6
  echo "bias_ua = $&bias_ua"

  * SAMPLING EDGE
  let high = 0.9*v(vdd)[0]
  let low = 0.1*v(vdd)[0]
  meas tran fall_start when v(sample_clock)=$&high fall=8
  meas tran fall_end when v(sample_clock)=$&low fall=8
  let sample_fall_ps = (fall_end-fall_start)*1e12
  echo "sample_fall_ps = $&sample_fall_ps"

  * EDGE LOCK
  * The replica sampler's zero, as the time from the locked edge pair's crossing to the sampling
  * instant, its change over the last cycle, and the held difference left in lock.
  let edge_diff = v(xdut.edge_p)-v(xdut.edge_n)
  let held = v(xdut.hold_p)-v(xdut.hold_n)
  meas tran sampling when v(sample_clock)=$&half fall=8
  meas tran locked when edge_diff=0 rise=8
  meas tran before when edge_diff=0 rise=7
  meas tran sampling_before when v(sample_clock)=$&half fall=7
  let aperture_ps = (sampling-locked)*1e12
  let lock_step_ps = ((sampling-locked)-(sampling_before-before))*1e12
  let hold_from = sampling+1n
  let hold_to = sampling+4n
  meas tran held_mean avg held from=$&hold_from to=$&hold_to
  meas tran tune_v find v(xdut.tune) at=$&sampling
  let held_mv = held_mean*1e3
  echo "aperture_ps = $&aperture_ps"
  echo "lock_step_ps = $&lock_step_ps"
  echo "held_mv = $&held_mv"
  echo "tune_v = $&tune_v"

  * REPLICA DELAY
  meas tran reference when v(pfd_reference)=$&half rise=1 td=$&locked
  let replica_delay_ps = (reference-locked)*1e12
  echo "replica_delay_ps = $&replica_delay_ps"

  * DIVIDER DELAY
  * From the rising crossing of in_p - in_n that clocks the chain to the divided rising edge.
  let in_diff = v(in_p)-v(in_n)
  let i_diff = v(div_i_p)-v(div_i_n)
  let period = 1/3.2e9
  meas tran divided_edge when v(divided)=$&half rise=6
  let search = divided_edge-2*period
  meas tran clock_edge when v(clock_1g6)=$&half rise=1 td=$&search
  let search = clock_edge-2*period
  meas tran i_edge when i_diff=0 rise=1 td=$&search
  let search = i_edge-period
  meas tran input_edge when in_diff=0 rise=1 td=$&search
  let divider_delay_ps = (divided_edge-input_edge)*1e12
  echo "divider_delay_ps = $&divider_delay_ps"

  * RESIDUAL
  * divided minus pfd_reference once the sampler sits on the crossing that the locked edge stands for,
  * taken modulo one VCO period of 312.5 ps into -156 to +156 ps.
  let difference = divider_delay_ps-replica_delay_ps
  let residual_ps = difference-312.5*floor((difference+156.25)/312.5)
  echo "residual_ps = $&residual_ps"

  * POWER
  meas tran current_ref avg i(vref_supply) from=62n to=82n
  let power_ref_mw = -current_ref*v(vdd)[0]*1e3
  echo "power_ref_mw = $&power_ref_mw"
end
.endc

.end
