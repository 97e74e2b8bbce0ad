Discriminator dead zone and loss-of-lock catch
.options method=trap
.param skew=0
.csparam vmid={vdd/2}

vdd vdd 0 {vdd}

* CLOCKS
* Positive skew delays the feedback, so the reference leads. The feedback carries a copy of the
* clear driver's load, so neither side is favoured.
vref reference_source 0 pulse(0 {vdd} 0.5n 40p 40p 4.96n 10n)
vfb feedback_source 0 pulse(0 {vdd} {0.5n+skew} 40p 40p 4.96n 10n)
xref1 reference_b reference_source vdd 0 sg13g2_inv_1
xref2 reference reference_b vdd 0 sg13g2_inv_2
xfb1 feedback_b feedback_source vdd 0 sg13g2_inv_1
xfb2 feedback feedback_b vdd 0 sg13g2_inv_2
xclear clear reference vdd 0 sg13g2_inv_1
xbalance balance feedback vdd 0 sg13g2_inv_1

* DETECTOR AND DISCRIMINATOR
xpfd vdd 0 reference feedback up dn pfd
xdisc vdd 0 up dn up_out dn_out lol_up lol_dn discriminator
xwire_up up 0 cparasitic C=5f
xwire_dn dn 0 cparasitic C=5f
xwire_up_out up_out 0 cparasitic C=5f
xwire_dn_out dn_out 0 cparasitic C=5f

* START STATE
* Both detector flops start reset, as after a cycle in lock, so one reference edge is enough.
.ic v(xpfd.up_qb)={vdd} v(xpfd.dn_qb)={vdd}

* PUMPS AND FLOPS
* Each output drives a pump of its own into a held vctrl, so the charge of each side is measured
* alone. The second flop on up_out/dn_out is the activity flop of the hand-over.
xpump_up vdd 0 up_out idle fll_enable vctrl_up ibias_up fll_pump
xpump_dn vdd 0 idle dn_out fll_enable vctrl_dn ibias_dn fll_pump
vctrl_up vctrl_up 0 {vdd/2}
vctrl_dn vctrl_dn 0 {vdd/2}
ibias_up vdd ibias_up 50u
ibias_dn vdd ibias_dn 50u
xenable fll_enable vdd 0 sg13g2_tiehi
xidle idle vdd 0 sg13g2_tielo
xlol vdd 0 lol_up lol_dn clear lol lol_flop
xactivity vdd 0 up_out dn_out clear activity lol_flop

.control
set num_threads=1
save i(vctrl_up) i(vctrl_dn) v(lol) v(activity)

* OUTPUT THRESHOLD
* An output appears when its pump moves more than 1 fC (10 ps of 100 uA) in the cycle. The
* drain-side switches dump their node charge as soon as they open, so the charge steps through
* 1 fC within a few ps of skew and the edge does not hang on the exact value.
set threshold = 1

* ZERO SKEW
alterparam skew = 0
reset
tran 1p 1.5n 0 5p
let window = time gt 0.3n
let last = length(time) - 1
let charge = integ(i(vctrl_up) * window)
let q = charge[last] * 1e15
set zero_up = "$&q"
let charge = integ(-i(vctrl_dn) * window)
let q = charge[last] * 1e15
set zero_dn = "$&q"
let caught = v(lol)[last] gt vmid
set zero_lol = "$&caught"
echo "zero skew: up $zero_up fC, down $zero_dn fC, lol $zero_lol"

* DEAD ZONE
* Bisection to 0.25 ps on each side between zero and 256 ps. If 256 ps moves no charge either,
* 999 is printed.
foreach sign 1 -1
  set lo = 0
  set hi = 256
  set first = 1
  if $sign > 0
    set zero = $zero_up
  else
    set zero = $zero_dn
  end
  if $zero > $threshold
    set hi = 0
  end
  while $hi - $lo > 0.25
    if $first > 0
      set probe = $hi
    else
      let middle = ($lo + $hi) / 2
      set probe = "$&middle"
    end
    let skew_s = $sign * $probe * 1e-12
    alterparam skew = $&skew_s
    reset
    tran 1p 1.5n 0 5p
    let window = time gt 0.3n
    let last = length(time) - 1
    if $sign > 0
      let charge = integ(i(vctrl_up) * window)
    else
      let charge = integ(-i(vctrl_dn) * window)
    end
    let q = charge[last] * 1e15
    set q = "$&q"
    if $first > 0
      set first = 0
      if $q < $threshold
        set lo = $hi
        set hi = 999
      end
    else
      if $q > $threshold
        set hi = $probe
      else
        set lo = $probe
      end
    end
  end
  echo "deadzone_ps = $hi"
  if $sign > 0
    set edge_up = $hi
  else
    set edge_dn = $hi
  end
end

* LOSS-OF-LOCK PATH
* The skew at which lol_flop first sets, by the same bisection up to 128 ps.
foreach sign 1 -1
  set lo = 0
  set hi = 128
  if $zero_lol > 0
    set hi = 0
  end
  while $hi - $lo > 0.25
    let middle = ($lo + $hi) / 2
    set probe = "$&middle"
    let skew_s = $sign * $probe * 1e-12
    alterparam skew = $&skew_s
    reset
    tran 1p 1.5n 0 5p
    let last = length(time) - 1
    let caught = v(lol)[last] gt vmid
    set caught = "$&caught"
    if $caught > 0
      set hi = $probe
    else
      set lo = $probe
    end
  end
  echo "lol_deadzone_ps = $hi"
end

* LOSS-OF-LOCK SWEEP
* 1 ps steps over 15 ps either side of each edge. A skew is missed when a pump moves more than
* the threshold and the flop on lol_up/lol_dn stays clear. The activity flop is counted the same way.
* A side with no edge below 256 ps is left out.
set missed = 0
set idle_missed = 0
foreach sign 1 -1
  if $sign > 0
    set edge = $edge_up
  else
    set edge = $edge_dn
  end
  let start = floor($edge + 0.5) - 15
  let start = start * (start gt 0)
  set probe = "$&start"
  let stop = start + 30
  set stop = "$&stop"
  if $edge > 256
    set probe = 1
    set stop = 0
  end
  while $probe <= $stop
    let skew_s = $sign * $probe * 1e-12
    alterparam skew = $&skew_s
    reset
    tran 1p 1.5n 0 5p
    let window = time gt 0.3n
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
    let total = $idle_missed + (moved gt 0) * (active lt 1)
    set idle_missed = "$&total"
    echo "sweep $sign $probe ps: up $&q_up fC, down $&q_dn fC, lol $&caught, activity $&active"
    let next = $probe + 1
    set probe = "$&next"
  end
end
echo "lol_missed = $missed"
echo "activity_missed = $idle_missed"
.endc
