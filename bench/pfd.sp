Phase-frequency detector and helper pump
.options method=trap
.param skew=0 width=100p
.csparam vmid={vdd/2}

vdd vdd 0 {vdd}

* CLOCKS
* Positive skew delays the feedback, so the reference leads.
vref reference_source 0 pulse(0 {vdd} 0.5n 40p 40p 4.96n 10n)
vfb feedback_source 0 pulse(0 {vdd} {0.5n+skew} 40p 40p 4.96n 10n)
xref1 reference_b reference_source vdd 0 sg13g2_inv_1
xref2 reference reference_b vdd 0 sg13g2_inv_2
xfb1 feedback_b feedback_source vdd 0 sg13g2_inv_1
xfb2 feedback feedback_b vdd 0 sg13g2_inv_2

* DETECTOR, LOADED BY THE DISCRIMINATOR AND LOL_FLOP
xpfd vdd 0 reference feedback up dn pfd
xdisc vdd 0 up dn up_out dn_out lol_up lol_dn act_up act_dn discriminator
xwire_up up 0 cparasitic C=5f
xwire_dn dn 0 cparasitic C=5f
xload_up_out up_out 0 cparasitic C=10f
xload_dn_out dn_out 0 cparasitic C=10f
xload_act_up act_up 0 cparasitic C=10f
xload_act_dn act_dn 0 cparasitic C=10f
xclear clear reference vdd 0 sg13g2_inv_1
xbalance balance feedback vdd 0 sg13g2_inv_1
xlol vdd 0 lol_up lol_dn clear lol lol_flop

* START STATE
* Both flops start reset, as after a cycle in lock, so one reference edge is enough.
.ic v(xpfd.up_qb)={vdd} v(xpfd.dn_qb)={vdd}

* PUMP AT THREE CONTROL VOLTAGES
* One pump a level and a direction, each held by its own source. enable is high on all but the
* last, which shows the leakage with up asserted and enable low.
xhigh high vdd 0 sg13g2_tiehi
xlow low vdd 0 sg13g2_tielo
xup_low vdd 0 high low high vctrl_up_low ibias_up_low fll_pump
xup_mid vdd 0 high low high vctrl_up_mid ibias_up_mid fll_pump
xup_high vdd 0 high low high vctrl_up_high ibias_up_high fll_pump
xdn_low vdd 0 low high high vctrl_dn_low ibias_dn_low fll_pump
xdn_mid vdd 0 low high high vctrl_dn_mid ibias_dn_mid fll_pump
xdn_high vdd 0 low high high vctrl_dn_high ibias_dn_high fll_pump
xoff vdd 0 high high low vctrl_off ibias_off fll_pump
vup_low vctrl_up_low 0 0.3
vup_mid vctrl_up_mid 0 {vdd/2}
vup_high vctrl_up_high 0 {vdd-0.3}
vdn_low vctrl_dn_low 0 0.3
vdn_mid vctrl_dn_mid 0 {vdd/2}
vdn_high vctrl_dn_high 0 {vdd-0.3}
voff vctrl_off 0 {vdd/2}
iup_low vdd ibias_up_low 50u
iup_mid vdd ibias_up_mid 50u
iup_high vdd ibias_up_high 50u
idn_low vdd ibias_dn_low 50u
idn_mid vdd ibias_dn_mid 50u
idn_high vdd ibias_dn_high 50u
ioff vdd ibias_off 50u

* PUMP CHARGE AGAINST PULSE WIDTH
* One pulse from an inverter pair drives the up side of one pump and the down side of another.
vpulse pulse_source 0 pulse({vdd} 0 0.2n 30p 30p {width} 10n)
xpulse pulse pulse_source vdd 0 sg13g2_inv_2
xload_pulse pulse 0 cparasitic C=5f
xwidth_up vdd 0 pulse low high vctrl_width_up ibias_width_up fll_pump
xwidth_dn vdd 0 low pulse high vctrl_width_dn ibias_width_dn fll_pump
vwidth_up vctrl_width_up 0 {vdd/2}
vwidth_dn vctrl_width_dn 0 {vdd/2}
iwidth_up vdd ibias_width_up 50u
iwidth_dn vdd ibias_width_dn 50u

.control
set num_threads=1

* PUMP CURRENTS
op
let up_low = i(vup_low) * 1e6
let up_mid = i(vup_mid) * 1e6
let up_high = i(vup_high) * 1e6
let dn_low = -i(vdn_low) * 1e6
let dn_mid = -i(vdn_mid) * 1e6
let dn_high = -i(vdn_high) * 1e6
let off = abs(i(voff)) * 1e9
let mismatch_low = 200 * (up_low - dn_low) / (up_low + dn_low)
let mismatch_mid = 200 * (up_mid - dn_mid) / (up_mid + dn_mid)
let mismatch_high = 200 * (up_high - dn_high) / (up_high + dn_high)
echo "pump_up_ua_low = $&up_low"
echo "pump_up_ua_mid = $&up_mid"
echo "pump_up_ua_high = $&up_high"
echo "pump_dn_ua_low = $&dn_low"
echo "pump_dn_ua_mid = $&dn_mid"
echo "pump_dn_ua_high = $&dn_high"
echo "pump_mismatch_pct_low = $&mismatch_low"
echo "pump_mismatch_pct_mid = $&mismatch_mid"
echo "pump_mismatch_pct_high = $&mismatch_high"
echo "pump_disabled_na = $&off"
set current_up = "$&up_mid"
set current_dn = "$&dn_mid"

* PUMP CHARGE AGAINST PULSE WIDTH
* The charge of each side at 100 ps of pulse and at 10, 20 and 50 ps more, against the
* measured current times the added width. The worst ratio is printed as an error in percent.
save i(vwidth_up) i(vwidth_dn) v(pulse)
set worst = 0
foreach extra 0 10 20 50
  let pulse_width = (100 + $extra) * 1e-12
  alterparam width = $&pulse_width
  reset
  tran 1p 1n 0 10p
  meas tran measured trig v(pulse) val=$&vmid rise=1 targ v(pulse) val=$&vmid fall=1
  let window = time gt 0.1n
  let last = length(time) - 1
  let charge = integ(i(vwidth_up) * window)
  let q_up = charge[last] * 1e15
  let charge = integ(-i(vwidth_dn) * window)
  let q_dn = charge[last] * 1e15
  let measured_ps = measured * 1e12
  echo "pulse $&measured_ps ps: up $&q_up fC, down $&q_dn fC"
  if $extra = 0
    set base_width = "$&measured_ps"
    set base_up = "$&q_up"
    set base_dn = "$&q_dn"
  else
    let ratio_up = (q_up - $base_up) / ($current_up * 1e-3 * (measured_ps - $base_width))
    let ratio_dn = (q_dn - $base_dn) / ($current_dn * 1e-3 * (measured_ps - $base_width))
    let error_up = abs(ratio_up - 1)
    let error_dn = abs(ratio_dn - 1)
    let error = 100 * (error_up * (error_up ge error_dn) + error_dn * (error_dn gt error_up))
    echo "  ratio of I dt: up $&ratio_up, down $&ratio_dn"
    set error = "$&error"
    if $error > $worst
      set worst = $error
    end
  end
end
echo "pump_width_error_pct = $worst"

* DETECTOR WIDTHS
* Widths at vdd/2. The width difference must follow the skew down to zero.
save v(up) v(dn) v(xpfd.reset)
foreach s 0 5 10 20 100 -5 -10 -20 -100
  let skew_s = $s * 1e-12
  alterparam skew = $&skew_s
  reset
  tran 1p 1.5n 0 2p
  meas tran up_rise when v(up)=$&vmid rise=1
  meas tran up_fall when v(up)=$&vmid fall=1
  meas tran dn_rise when v(dn)=$&vmid rise=1
  meas tran dn_fall when v(dn)=$&vmid fall=1
  meas tran reset_rise when v(xpfd.reset)=$&vmid rise=1
  meas tran reset_fall when v(xpfd.reset)=$&vmid fall=1
  let up_width = (up_fall - up_rise) * 1e12
  let dn_width = (dn_fall - dn_rise) * 1e12
  let reset_width = (reset_fall - reset_rise) * 1e12
  let difference = up_width - dn_width
  echo "skew $s ps: up $&up_width dn $&dn_width reset $&reset_width difference $&difference"
  if $s = 0
    echo "up_width_ps = $&up_width"
    echo "dn_width_ps = $&dn_width"
    echo "reset_width_ps = $&reset_width"
  end
  if $s = 5
    echo "difference_ps_lead_5 = $&difference"
  end
  if $s = 10
    echo "difference_ps_lead_10 = $&difference"
  end
  if $s = -5
    echo "difference_ps_lag_5 = $&difference"
  end
  if $s = -10
    echo "difference_ps_lag_10 = $&difference"
  end
end

* LOSS-OF-LOCK FLOP
* Set by a 100 ps lead, then cleared while the reference is low.
save v(lol) v(clear)
alterparam skew = 100p
reset
tran 1p 6.5n 0 5p
meas tran lol_before_clear find v(lol) at=5n
meas tran lol_after_clear find v(lol) at=6.5n
let set_ok = lol_before_clear gt vmid
let clear_ok = lol_after_clear lt vmid
echo "lol_flop_set = $&set_ok"
echo "lol_flop_cleared = $&clear_ok"
rusage totalcputime
.endc
