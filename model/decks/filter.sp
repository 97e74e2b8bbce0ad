Loop filter as the loop sees it at vctrl: impedance against frequency, and the precharge switch

* SUPPLY, BIAS AND CONTROLS
* vmid is the bias block's own value at this corner. The oscillator sits in the locking band with
* vctrl at its lock voltage, and both pumps are idle: sample_clock high (track phase), up and dn low.
vdd vdd 0 {vdd}
vvmid vmid 0 {vmid}
vvcm vcm 0 {vcm}
rsample sample_clock vdd 2k
rsspd_enable sspd_enable vdd 2k
rfll_enable fll_enable vdd 2k
rup up 0 2k
rdn dn 0 2k
vprecharge precharge 0 0
rband3 band3 {band3} 2k
rband2 band2 {band2} 2k
rband1 band1 {band1} 2k
rband0 band0 {band0} 2k

* TEST CURRENT
* 1 A of AC into vctrl reads its impedance. vctrl sits at the lock voltage through hold_ohm, which the
* script takes out of the fitted leak.
itest 0 vctrl dc 0 ac 1
vhold hold 0 {vlock}
rhold hold vctrl {hold_ohm}

* EVERY BLOCK ON VCTRL
xlf vdd 0 vctrl vmid precharge loop_filter
xcoil tank_p tank_n vdd coil
xvco vdd 0 tank_p tank_n vctrl band3 band2 band1 band0 ibias_vco vco_core
xsb vdd 0 tank_p tank_n sb_p sb_n sample_clock vmid ibias_sb sampler_buffer
xsspd vdd 0 sb_p sb_n sample_clock ibias_sspd vcm sspd_enable vctrl sspd
xfll vdd 0 up dn fll_enable vctrl ibias_fll fll_pump
xw_vctrl vctrl 0 cparasitic c=20f
xw_tank_p tank_p 0 cparasitic c=20f
xw_tank_n tank_n 0 cparasitic c=20f

.options method=trap
.csparam supply={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* IMPEDANCE
ac dec 20 1k 1g
let z_real = real(v(vctrl))
let z_imag = imag(v(vctrl))
wrdata filter_ac.txt z_real z_imag
destroy all

* PRECHARGE SWITCH
* The switch holds C1's node at vmid, and vctrl follows through R. With precharge high, 1 uA into
* vctrl flows through R and the switch, so the switch is read across its own node.
alter vprecharge dc = $&supply
op
let idle = v(vctrl)
let idle_zero = v(xlf.zero)
set idle = "$&idle"
set idle_zero = "$&idle_zero"
destroy all
alter itest dc = 1u
op
let switch_ohm = (v(xlf.zero) - $idle_zero) / 1u
echo "figure precharge_resistance = $&switch_ohm"
echo "figure precharge_vctrl = $idle"
.endc

.end
