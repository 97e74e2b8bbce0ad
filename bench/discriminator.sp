Discriminator dead zone, thresholds, pump charge and loss-of-lock catch
.options method=trap noinit
.param skew=0 level={vdd/2} force=0 full_sweeps=0
.csparam vmid={vdd/2}
.csparam vdd_value={vdd}
.csparam full_sweeps_value={full_sweeps}

vdd vdd 0 {vdd}

* CLOCKS
* Positive skew delays the feedback, so the reference leads. The earlier edge comes at 0.2 ns
* either way, and a run stops 1 ns after the later one, which covers the slow corner's pump. The feedback carries a copy of the
* clear driver's load, so neither side is favoured.
vref reference_source 0 pulse(0 {vdd} {0.2n + max(0, -skew)} 40p 40p 4.96n 10n)
vfb feedback_source 0 pulse(0 {vdd} {0.2n + max(0, skew)} 40p 40p 4.96n 10n)
xref1 reference_b reference_source vdd 0 sg13g2_inv_1
xref2 reference reference_b vdd 0 sg13g2_inv_2
xfb1 feedback_b feedback_source vdd 0 sg13g2_inv_1
xfb2 feedback feedback_b vdd 0 sg13g2_inv_2
xclear clear reference vdd 0 sg13g2_inv_1
xbalance balance feedback vdd 0 sg13g2_inv_1

* DETECTOR AND DISCRIMINATOR
* Wire loads as on the top level.
xpfd vdd 0 reference feedback up dn pfd
xdisc vdd 0 up dn up_out dn_out lol_up lol_dn act_up act_dn discriminator
xwire_up up 0 cparasitic C=3f
xwire_dn dn 0 cparasitic C=3f
xwire_up_out up_out 0 cparasitic C=5f
xwire_dn_out dn_out 0 cparasitic C=5f
xwire_lol_up lol_up 0 cparasitic C=3f
xwire_lol_dn lol_dn 0 cparasitic C=3f
xwire_act_up act_up 0 cparasitic C=3f
xwire_act_dn act_dn 0 cparasitic C=3f

* START STATE
* Both detector flops start reset, as after a cycle in lock, so one reference edge is enough.
.ic v(xpfd.up_qb)={vdd} v(xpfd.dn_qb)={vdd}

* PUMPS AND FLOPS
* Each output drives a pump of its own into a held vctrl, so the charge of each side is measured
* alone. The input that a pump's side does not use is held low by vforce, which is raised only
* in the operating point that reads the pump currents.
xpump_up vdd 0 up_out forced fll_enable vctrl_up ibias_up fll_pump
xpump_dn vdd 0 forced dn_out fll_enable vctrl_dn ibias_dn fll_pump
vforce forced 0 {force}
vctrl_up vctrl_up 0 {level}
vctrl_dn vctrl_dn 0 {level}
ibias_up vdd ibias_up 50u
ibias_dn vdd ibias_dn 50u
xenable fll_enable vdd 0 sg13g2_tiehi
xlol vdd 0 lol_up lol_dn clear lol lol_flop
xactivity vdd 0 act_up act_dn clear activity lol_flop

* FILTER LEAKAGE
* The loop filter with precharge off, its vctrl held at the same level as the pumps'.
xfilter vdd 0 vctrl_filter vmid_filter precharge_off loop_filter
vctrl_filter vctrl_filter 0 {level}
vmid_filter vmid_filter 0 {vdd/2}
xprecharge precharge_off vdd 0 sg13g2_tielo

* MISMATCH PROBE
* Two identical devices draw the same current unless the run is a mismatch sample.
xmatch_a match_a match_gate 0 0 sg13_lv_nmos w=1u l=1u
xmatch_b match_b match_gate 0 0 sg13_lv_nmos w=1u l=1u
vmatch_a match_a 0 0.6
vmatch_b match_b 0 0.6
vmatch_gate match_gate 0 0.6

.control
set num_threads=1
save i(vctrl_up) i(vctrl_dn) i(vctrl_filter) i(vmatch_a) i(vmatch_b) v(lol) v(activity)

* OUTPUT THRESHOLD
* An output appears when its pump moves more than 1 fC (10 ps of 100 uA) in the cycle.
set threshold = 1

* OPERATING POINT
* Idle leakage into vctrl with the helper enabled, positive into vctrl, and whether this run is
* a mismatch sample.
op
let pump_leak = i(vctrl_up) * 1e12
let filter_leak = i(vctrl_filter) * 1e12
let match = abs(i(vmatch_a) - i(vmatch_b)) / abs(i(vmatch_a))
let sample = match gt 1e-6
set sample = "$&sample"
set pump_leak = "$&pump_leak"
set filter_leak = "$&filter_leak"
echo "pump_leak_pa = $&pump_leak"
echo "filter_leak_pa = $&filter_leak"
echo "mismatch_sample = $sample"

* SHORT RUN
* The sign-off's mismatch samples run the dead-zone bisection alone, which holds the CI's time, while
* a corner runs every sweep. full_sweeps = 1 (make thresholds) gives a sample every sweep too.
let short = sample * (full_sweeps_value lt 0.5)
set short = "$&short"

* CURRENTS AND LEAKAGE AT THE ENDS OF VCTRL
* Skipped on a short run.
let high = vdd_value - 0.3
set high = "$&high"
let middle = vdd_value / 2
set middle = "$&middle"
set vdd_value = "$&vdd_value"
if $short < 1
  let worst = abs($pump_leak + $filter_leak)
  set worst = "$&worst"
  foreach level 0.3 $high
    alterparam level = $level
    reset
    op
    let pump_leak = i(vctrl_up) * 1e12
    let filter_leak = i(vctrl_filter) * 1e12
    let total = abs(pump_leak + filter_leak)
    set total = "$&total"
    if $total > $worst
      set worst = $total
    end
    if $level < $middle
      echo "pump_leak_pa_low = $&pump_leak"
      echo "filter_leak_pa_low = $&filter_leak"
    else
      echo "pump_leak_pa_high = $&pump_leak"
      echo "filter_leak_pa_high = $&filter_leak"
    end
  end
  echo "leak_worst_pa = $worst"
  alterparam level = $middle
  alterparam force = $vdd_value
  reset
  op
  let current_up = i(vctrl_dn) * 1e6
  let current_dn = -i(vctrl_up) * 1e6
  set current_up = "$&current_up"
  set current_dn = "$&current_dn"
  echo "pump_up_ua = $current_up"
  echo "pump_dn_ua = $current_dn"
  alterparam force = 0
  reset
end

* ZERO SKEW
alterparam skew = 0
reset
tran 1p 1.2n 0 10p
let window = time gt 0.1n
let last = length(time) - 1
let charge = integ(i(vctrl_up) * window)
let q = charge[last] * 1e15
set zero_up = "$&q"
let charge = integ(-i(vctrl_dn) * window)
let q = charge[last] * 1e15
set zero_dn = "$&q"
let caught = v(lol)[last] gt vmid
set zero_lol = "$&caught"
let active = v(activity)[last] gt vmid
set zero_act = "$&active"
echo "zero skew: up $zero_up fC, down $zero_dn fC, lol $zero_lol, activity $zero_act"

* COARSE SWEEP
* 5 ps steps up to 60 ps, then 10 ps steps, until the pump has moved charge and both flops have
* set, or 250 ps is passed. It brackets the first skew at which each of the three happens. A
* threshold with no bracket below 250 ps reads 999. A short run stops at the pump.
foreach sign 1 -1
  if $sign > 0
    set zero = $zero_up
  else
    set zero = $zero_dn
  end
  set pump_lo = 0
  set pump_hi = 999
  set pump_hi_charge = $zero
  set lol_lo = 0
  set lol_hi = 999
  set act_lo = 0
  set act_hi = 999
  if $zero > $threshold
    set pump_hi = 0
  end
  if $zero_lol > 0
    set lol_hi = 0
  end
  if $zero_act > 0
    set act_hi = 0
  end
  set probe = 5
  while $probe <= 250
    set done = 0
    if $pump_hi < 999
      if $short > 0
        set done = 1
      end
      if $lol_hi < 999
        if $act_hi < 999
          set done = 1
        end
      end
    end
    if $done > 0
      break
    end
    let skew_s = $sign * $probe * 1e-12
    alterparam skew = $&skew_s
    reset
    let stop = 1.2e-9 + abs(skew_s)
    tran 1p $&stop 0 10p
    let window = time gt 0.1n
    let last = length(time) - 1
    if $sign > 0
      let charge = integ(i(vctrl_up) * window)
    else
      let charge = integ(-i(vctrl_dn) * window)
    end
    let q = charge[last] * 1e15
    let caught = v(lol)[last] gt vmid
    let active = v(activity)[last] gt vmid
    set q = "$&q"
    if $pump_hi > 998
      if $q > $threshold
        set pump_hi = $probe
        set pump_hi_charge = $q
      else
        set pump_lo = $probe
      end
    end
    if $lol_hi > 998
      if $&caught > 0
        set lol_hi = $probe
      else
        set lol_lo = $probe
      end
    end
    if $act_hi > 998
      if $&active > 0
        set act_hi = $probe
      else
        set act_lo = $probe
      end
    end
    if $probe < 60
      let next = $probe + 5
    else
      let next = $probe + 10
    end
    set probe = "$&next"
  end

* BISECTION
* The dead zone to 0.25 ps on every run. The two flops' thresholds to 0.5 ps, except on a short run.
  foreach kind 1 2 3
    if $kind = 1
      set lo = $pump_lo
      set hi = $pump_hi
      set edge_charge = $pump_hi_charge
      set resolution = 0.25
    end
    if $kind = 2
      set lo = $lol_lo
      set hi = $lol_hi
      set resolution = 0.5
    end
    if $kind = 3
      set lo = $act_lo
      set hi = $act_hi
      set resolution = 0.5
    end
    if $short > 0
      if $kind > 1
        set hi = $lo
      end
    end
    if $hi > 998
      set lo = $hi
    end
    while $hi - $lo > $resolution
      let middle = ($lo + $hi) / 2
      set probe = "$&middle"
      let skew_s = $sign * $probe * 1e-12
      alterparam skew = $&skew_s
      reset
      let stop = 1.2e-9 + abs(skew_s)
      tran 1p $&stop 0 10p
      let window = time gt 0.1n
      let last = length(time) - 1
      if $sign > 0
        let charge = integ(i(vctrl_up) * window)
      else
        let charge = integ(-i(vctrl_dn) * window)
      end
      let q = charge[last] * 1e15
      if $kind = 1
        let hit = q gt $threshold
      end
      if $kind = 2
        let hit = v(lol)[last] gt vmid
      end
      if $kind = 3
        let hit = v(activity)[last] gt vmid
      end
      set hit = "$&hit"
      if $hit > 0
        set hi = $probe
        if $kind = 1
          set edge_charge = "$&q"
        end
      else
        set lo = $probe
      end
    end
    if $kind = 1
      set edge = $hi
      echo "deadzone_ps = $hi"
    end
    if $kind = 2
      if $short < 1
        echo "lol_deadzone_ps = $hi"
        let margin = $edge - $hi
        echo "lol_margin_ps = $&margin"
      end
    end
    if $kind = 3
      if $short < 1
        echo "activity_deadzone_ps = $hi"
        let margin = $hi - $edge
        echo "activity_margin_ps = $&margin"
      end
    end
  end
  if $sign > 0
    set edge_up = $edge
    set edge_charge_up = $edge_charge
  else
    set edge_dn = $edge
    set edge_charge_dn = $edge_charge
  end
end

if $short < 1

* PUMP CHARGE BEYOND THE EDGES
* The charge moved beyond the edge's own, against the measured pump current times the extra
* skew. The worst ratio is printed as an error in percent.
set worst_error = 999
if $edge_up < 999
  if $edge_dn < 999
    set worst_error = 0
  end
end
foreach sign 1 -1
  if $sign > 0
    set edge = $edge_up
    set edge_charge = $edge_charge_up
    set current = $current_up
  else
    set edge = $edge_dn
    set edge_charge = $edge_charge_dn
    set current = $current_dn
  end
  if $edge < 999
    foreach beyond 10 20 50
      let probe = $edge + $beyond
      let skew_s = $sign * probe * 1e-12
      alterparam skew = $&skew_s
      reset
      let stop = 1.2e-9 + abs(skew_s)
      tran 1p $&stop 0 10p
      let window = time gt 0.1n
      let last = length(time) - 1
      if $sign > 0
        let charge = integ(i(vctrl_up) * window)
      else
        let charge = integ(-i(vctrl_dn) * window)
      end
      let q = charge[last] * 1e15
      let expected = $current * 1e-6 * $beyond * 1e-12 * 1e15
      let ratio = (q - $edge_charge) / expected
      let error = abs(ratio - 1) * 100
      set error = "$&error"
      if $error > $worst_error
        set worst_error = $error
      end
      echo "pump charge $sign $beyond ps beyond the edge: $&q fC, $&ratio of I dt"
      if $sign > 0
        echo "pump_charge_fc_lead_$beyond = $&q"
      else
        echo "pump_charge_fc_lag_$beyond = $&q"
      end
    end
  end
end
echo "pump_charge_error_pct = $worst_error"

* ONE VCO PERIOD OFF
* An error of 312.5 ps on either side must set both flops.
set r1_missed = 0
foreach sign 1 -1
  let skew_s = $sign * 312.5e-12
  alterparam skew = $&skew_s
  reset
  let stop = 1.2e-9 + abs(skew_s)
  tran 1p $&stop 0 10p
  let last = length(time) - 1
  let missed = (v(lol)[last] lt vmid) + (v(activity)[last] lt vmid)
  let total = $r1_missed + missed
  set r1_missed = "$&total"
end
echo "vco_period_missed = $r1_missed"

* LOSS-OF-LOCK SWEEP
* 1 ps steps from 5 ps inside each edge to 15 ps beyond it, except on a short run. A skew is
* missed when a pump moves more than the threshold and the flop on lol_up/lol_dn stays clear. The
* activity flop must stay clear wherever the pump moves less. A side with no edge below 250 ps is
* left out.
set missed = 0
set activity_early = 0
foreach sign 1 -1
  if $sign > 0
    set edge = $edge_up
  else
    set edge = $edge_dn
  end
  let start = floor($edge + 0.5) - 5
  let start = start * (start gt 0)
  set probe = "$&start"
  let last_probe = start + 20
  set last_probe = "$&last_probe"
  if $edge > 250
    set probe = 1
    set last_probe = 0
  end
  while $probe <= $last_probe
    let skew_s = $sign * $probe * 1e-12
    alterparam skew = $&skew_s
    reset
    let stop = 1.2e-9 + abs(skew_s)
    tran 1p $&stop 0 10p
    let window = time gt 0.1n
    let last = length(time) - 1
    let charge = integ(i(vctrl_up) * window)
    let q_up = charge[last] * 1e15
    let charge = integ(-i(vctrl_dn) * window)
    let q_dn = charge[last] * 1e15
    let moved = (q_up gt $threshold) + (q_dn gt $threshold)
    let caught = v(lol)[last] gt vmid
    let active = v(activity)[last] gt vmid
    let total = $missed + (moved gt 0) * (caught lt 1)
    set missed = "$&total"
    let total = $activity_early + (moved lt 1) * (active gt 0)
    set activity_early = "$&total"
    echo "sweep $sign $probe ps: up $&q_up fC, down $&q_dn fC, lol $&caught, activity $&active"
    let next = $probe + 1
    set probe = "$&next"
  end
end
echo "lol_missed = $missed"
echo "activity_early = $activity_early"
end
rusage totalcputime
.endc
