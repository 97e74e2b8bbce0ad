* Reference buffer: sampling edge, replica delay and its residual against the divider chain at 3.2 GHz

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

xdut supply_ref 0 ref_in sample_clock pfd_reference ibias_ref ref_buffer
ibref vdd ibias_ref {bias}

* SAMPLE CLOCK AND PFD LOADS
* 60 fF for the sampling switches, their dummy, the pulser and two switched-capacitor references.
xsample_load sample_clock 0 cap_cmim w=6.3e-6 l=6.3e-6 m=1
xpfdref reference_b pfd_reference vdd 0 sg13g2_inv_1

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
foreach current 35e-6 75e-6 50e-6
  alterparam bias=$current
  reset
  tran 1p 34n 0 4p

  let half = v(vdd)[0]/2
  let bias_ua = $current*1e6
  echo "bias_ua = $&bias_ua"

  * SAMPLING EDGE
  let high = 0.9*v(vdd)[0]
  let low = 0.1*v(vdd)[0]
  meas tran fall_start when v(sample_clock)=$&high fall=3
  meas tran fall_end when v(sample_clock)=$&low fall=3
  let sample_fall_ps = (fall_end-fall_start)*1e12
  echo "sample_fall_ps = $&sample_fall_ps"

  * REPLICA DELAY
  meas tran sampling when v(sample_clock)=$&half fall=3
  meas tran reference when v(pfd_reference)=$&half rise=1 td=$&sampling
  let pfd_delay_ps = (reference-sampling)*1e12
  echo "pfd_delay_ps = $&pfd_delay_ps"

  * DIVIDER DELAY
  * From the rising crossing of in_p - in_n that clocks the chain to the divided rising edge.
  let in_diff = v(in_p)-v(in_n)
  let i_diff = v(div_i_p)-v(div_i_n)
  let period = 1/3.2e9
  meas tran divided_edge when v(divided)=$&half rise=3
  let search = divided_edge-2*period
  meas tran clock_edge when v(clock_1g6)=$&half rise=1 td=$&search
  let search = clock_edge-2*period
  meas tran i_edge when i_diff=0 rise=1 td=$&search
  let search = i_edge-period
  meas tran input_edge when in_diff=0 rise=1 td=$&search
  let divider_delay_ps = (divided_edge-input_edge)*1e12
  echo "divider_delay_ps = $&divider_delay_ps"

  * RESIDUAL
  * Taken modulo one VCO period of 312.5 ps, into -156 to +156 ps.
  let difference = pfd_delay_ps-divider_delay_ps
  let residual_ps = difference-312.5*floor((difference+156.25)/312.5)
  echo "residual_ps = $&residual_ps"

  * POWER
  meas tran current_ref avg i(vref_supply) from=12n to=32n
  let power_ref_mw = -current_ref*v(vdd)[0]*1e3
  echo "power_ref_mw = $&power_ref_mw"
end
.endc

.end
