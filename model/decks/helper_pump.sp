Helper pump: up and down current into vctrl, idle leakage, and the current near the rails

* SUPPLY AND CONTROLS
* up, dn and enable are static logic levels through 2 kOhm, set by the control code below.
vdd vdd 0 {vdd}
vup up_level 0 0
vdn dn_level 0 0
ven enable_level 0 {vdd}
rup up_level up 2k
rdn dn_level dn 2k
ren enable_level enable 2k

* VCTRL
* Held at the lock voltage by a source, which takes the pump's current (into vctrl is positive).
vctrl vctrl 0 {vlock}

xpump vdd 0 up dn enable vctrl ibias_fll fll_pump

.options method=trap
.csparam supply={vdd}
.csparam lock={vlock}

.control
set num_threads=1

* IDLE AND ENABLED
op
let leak = i(vctrl)
echo "figure leak = $&leak"

* UP
alter vup dc = $&supply
op
let current = i(vctrl)
echo "figure up = $&current"

* DOWN
alter vup dc = 0
alter vdn dc = $&supply
op
let current = -i(vctrl)
echo "figure down = $&current"

* NEAR THE RAILS
* vctrl swept over the whole supply with each side on. The compliance is twice the distance from the
* rail at which the current falls to half its value at the lock voltage.
dc vctrl 0 $&supply 5m
let sink = -i(vctrl)
let nominal = sink[floor(lock / 5m)]
let half = nominal / 2
meas dc sink_half when sink=$&half cross=1
echo "figure down_half_v = $&sink_half"
destroy all
alter vdn dc = 0
alter vup dc = $&supply
dc vctrl 0 $&supply 5m
let source = i(vctrl)
let nominal = source[floor(lock / 5m)]
let half = nominal / 2
meas dc source_half when source=$&half cross=last
let room = supply - source_half
echo "figure up_half_v = $&room"
.endc

.end
