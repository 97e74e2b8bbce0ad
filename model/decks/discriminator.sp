PFD and discriminator: reset pulse, dead zone from the pump charge, loss-of-lock and activity thresholds

vdd vdd 0 {vdd}

* CLOCKS
* Positive skew delays the feedback, so the reference leads. The feedback carries a copy of the
* clear driver's load, so neither side is favoured.
vref reference_source 0 pulse(0 {vdd} 0.5n 40p 40p 4.96n 10n)
vfb feedback_source 0 pulse(0 {vdd} 0.5n 40p 40p 4.96n 10n)
xref1 reference_b reference_source vdd 0 sg13g2_inv_1
xref2 reference reference_b vdd 0 sg13g2_inv_2
xfb1 feedback_b feedback_source vdd 0 sg13g2_inv_1
xfb2 feedback feedback_b vdd 0 sg13g2_inv_2
xclear clear reference vdd 0 sg13g2_inv_1
xbalance balance feedback vdd 0 sg13g2_inv_1

* DETECTOR AND DISCRIMINATOR
xpfd vdd 0 reference feedback up dn pfd
xdisc vdd 0 up dn up_out dn_out lol_up lol_dn act_up act_dn discriminator
xw_up up 0 cparasitic c=3f
xw_dn dn 0 cparasitic c=3f
xw_up_out up_out 0 cparasitic c=5f
xw_dn_out dn_out 0 cparasitic c=5f
xw_lol_up lol_up 0 cparasitic c=3f
xw_lol_dn lol_dn 0 cparasitic c=3f
xw_act_up act_up 0 cparasitic c=3f
xw_act_dn act_dn 0 cparasitic c=3f

* START STATE
* Both detector flops start reset, as after a cycle in lock, so one reference edge is enough.
.ic v(xpfd.up_qb)={vdd} v(xpfd.dn_qb)={vdd}

* PUMPS AND FLOPS
* Each output drives a pump of its own into vctrl held at the lock voltage, so each side's charge
* is read alone. The second flop, on the activity outputs, is the activity flop of the hand-over.
xpump_up vdd 0 up_out idle fll_enable vctrl_up ibias_up fll_pump
xpump_dn vdd 0 idle dn_out fll_enable vctrl_dn ibias_dn fll_pump
vctrl_up vctrl_up 0 {vlock}
vctrl_dn vctrl_dn 0 {vlock}
xenable fll_enable vdd 0 sg13g2_tiehi
xidle idle vdd 0 sg13g2_tielo
xlol vdd 0 lol_up lol_dn clear lol lol_flop
xactivity vdd 0 act_up act_dn clear activity lol_flop

.options method=trap
.csparam half={vdd/2}
.csparam supply={vdd}

.control
set num_threads=1
save v(up) v(lol_up) v(lol) v(activity) i(vctrl_up) i(vctrl_dn)
setplot const
let scan = vector(7) * 30 + 20
let moved = vector(7)
let lols = vector(7)
let acts = vector(7)

* RESET PULSE
* At zero skew up is as wide as the reset path.
tran 1p 1.5n 0 10p
meas tran up_rise when v(up)=$&half rise=1
meas tran up_fall when v(up)=$&half fall=1
let width = up_fall - up_rise
echo "figure reset_pulse = $&width"
destroy all

* Each skew is one transient: the feedback edge moves, and the run reads whether the side's pump
* moved more than 1 fC and whether lol_flop and the activity flop set.
foreach sign 1 -1
  if $sign > 0
    set side = up
  else
    set side = down
  end

  * SCAN
  * 20 to 200 ps in 30 ps steps bracket each threshold.
  let k = 0
  while k < 7
    let skew_s = $sign * const.scan[k] * 1e-12
    let delay = 0.5n + skew_s
    alter @vfb[pulse] = [ 0 $&supply $&delay 40p 40p 4.96n 10n ]
    tran 1p 1.5n 0 10p
    let last = length(time) - 1
    let window = time gt 0.3n
    if $sign > 0
      let charge = integ(i(vctrl_up) * window)
    else
      let charge = integ(-i(vctrl_dn) * window)
    end
    let const.moved[k] = charge[last] gt 1f
    let const.lols[k] = v(lol)[last] gt half
    let const.acts[k] = v(activity)[last] gt half
    if k = 6
      if $sign > 0
        meas tran set_edge when v(lol_up)=$&half rise=1
        meas tran flop_edge when v(lol)=$&half rise=1
        let flop_time = flop_edge - set_edge
        echo "figure flop_delay = $&flop_time"
      end
    end
    destroy all
    let k = const.k + 1
  end

  * BISECTION
  * Four halvings of the scan's 30 ps bracket, to under 2 ps. A threshold that the scan does not
  * bracket gives 999 ps.
  foreach kind 1 2 3
    setplot const
    let kind = $kind
    let k = 0
    let found = -1
    while k < 7
      let hit = (kind eq 1) * moved[k] + (kind eq 2) * lols[k] + (kind eq 3) * acts[k]
      if found lt 0
        if hit gt 0
          let found = k
        end
      end
      let k = k + 1
    end
    if found lt 0
      set lo = 999
      set hi = 999
    else
      if found = 0
        set lo = 0
      else
        let value = scan[found - 1]
        set lo = "$&value"
      end
      let value = scan[found]
      set hi = "$&value"
    end
    let step = 0
    while step < 4
      if $hi > 998
        break
      end
      let middle = ($lo + $hi) / 2
      set probe = "$&middle"
      let skew_s = $sign * $probe * 1e-12
      let delay = 0.5n + skew_s
      alter @vfb[pulse] = [ 0 $&supply $&delay 40p 40p 4.96n 10n ]
      tran 1p 1.5n 0 10p
      let last = length(time) - 1
      let window = time gt 0.3n
      if $sign > 0
        let charge = integ(i(vctrl_up) * window)
      else
        let charge = integ(-i(vctrl_dn) * window)
      end
      let observed = (const.kind eq 1) * (charge[last] gt 1f) + (const.kind eq 2) * (v(lol)[last] gt half)
      let observed = observed + (const.kind eq 3) * (v(activity)[last] gt half)
      set observed = "$&observed"
      destroy all
      if $observed > 0
        set hi = $probe
      else
        set lo = $probe
      end
      let step = const.step + 1
    end
    if $kind = 1
      set name = dead_zone
    end
    if $kind = 2
      set name = lol
    end
    if $kind = 3
      set name = activity
    end
    echo "figure threshold_{$name}_{$side} = $hi"
  end
end
.endc

.end
