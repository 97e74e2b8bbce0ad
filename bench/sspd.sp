SSPD main path: sampler_buffer, sspd and loop_filter swept over the tank phase and amplitude

.param fvco=3.2e9 tref=10n edge=40p tank_ohm=100 ibias=50u
.param tfirst=5n settle=18 per_level=12 fine=9
.param fine_step=9p coarse_step=9p
.param centre=92p
.param amplitude=0.5 amplitude_small=0.265 amplitude_large=0.70
.param vlow=0.3 vhigh={vdd - 0.3}
.param level0={tfirst + settle*tref - 4n} span={per_level*tref} tstop={tfirst + (settle + 6*per_level)*tref - 1n}
.csparam vdd_value={vdd}
.csparam start_time={tfirst + settle*tref - 1n}
.csparam level_time={tfirst + (settle - 0.5)*tref}
.csparam level_span={per_level*tref}
.csparam tank_ohm={tank_ohm}

* PHASE AND AMPLITUDE SCHEDULE
* Sample k is taken at tfirst + k*tref. Six levels of per_level samples follow the settling ones:
* vctrl at 0.3 V, vdd/2 and vdd - 0.3 V, then vdd/2 with the smallest and the largest tank of the
* corners (band 0 at slow, band 15 at fast), then vdd/2 with the phase stepped out to the edges of
* the correct-sign range. In each level slot 0 settles. In the first five, slots 1 to 9 step the phase
* over +-36 ps about centre and slots 10 and 11 run with enable low. In the last, slots 1 to 10 step it
* from 115 to 196 ps after centre, over the unstable zero half a period away. Phase and amplitude move
* early in the track phase before each sample.
.func sample_index(u) {max(floor(u) - settle, 0)}
.func level_of(u) {min(floor(sample_index(u)/per_level), 5)}
.func slot(u) {sample_index(u) - per_level*level_of(u)}
.func is_level(u, n) {1 - min(abs(level_of(u) - n), 1)}
.func near_at(u) {fine_step*(min(max(slot(u) - 1, 0), fine - 1) - (fine - 1)/2)}
.func far_at(u) {115p + coarse_step*min(max(slot(u) - 1, 0), 9)}
.func offset_at(u) {near_at(u) + is_level(u, 5)*(far_at(u) - near_at(u))}
.func amplitude_at(u) {amplitude + is_level(u, 3)*(amplitude_small - amplitude) + is_level(u, 4)*(amplitude_large - amplitude)}
.func ramp(u) {min((u - floor(u))/0.2, 1)}
.func moving(u) {ramp(u + 0.45)}

* SUPPLIES
vsb vdd_sb 0 {vdd}
vsbr vdd_sbr 0 {vdd}
vsspd vdd_sspd 0 {vdd}
vlf vdd_lf 0 {vdd}
vdrv vdd_drv 0 {vdd}

* BIAS STAND-INS
xvmid_top vdd_drv vmid 0 rppd w=0.5e-6 l=96e-6 b=0 m=1
xvmid_bot vmid 0 0 rppd w=0.5e-6 l=96e-6 b=0 m=1
xvcm_top vdd_drv vcm 0 rppd w=0.5e-6 l=192e-6 b=0 m=1
xvcm_bot vcm 0 0 rppd w=0.5e-6 l=96e-6 b=0 m=1
ibsb vdd_drv ibias_sb {ibias}
ibsbr vdd_drv ibias_sbr {ibias}
ibsspd vdd_drv ibias_sspd {ibias}

* TANK STAND-IN
* The tank crossing leads each sampling instant by centre plus the scheduled offset, plus the delay
* of the clock driver.
bphase phase 0 v = 2*pi*fvco*(centre + offset_at((time - tfirst)/tref - 0.55) - tfirst
+ + (offset_at((time - tfirst)/tref + 0.45) - offset_at((time - tfirst)/tref - 0.55))*moving((time - tfirst)/tref))
bamplitude amplitude 0 v = amplitude_at((time - tfirst)/tref - 0.55)
+ + (amplitude_at((time - tfirst)/tref + 0.45) - amplitude_at((time - tfirst)/tref - 0.55))*moving((time - tfirst)/tref)
btankp tank_p 0 v = vdd + v(amplitude)*sin(2*pi*fvco*time + v(phase))
btankn tank_n 0 v = vdd - v(amplitude)*sin(2*pi*fvco*time + v(phase))
rtankp tank_p in_p {tank_ohm}
rtankn tank_n in_n {tank_ohm}

* REFERENCE STAND-IN
vref reference 0 pulse(0 {vdd} {tfirst - edge/2} {edge} {edge} {tref/2 - edge} {tref})
xdrv sample_clock reference vdd_drv 0 sg13g2_inv_8

* CONTROLS
* vctrl is held stiff at 0.3 V, vdd/2 and vdd - 0.3 V in turn, then at vdd/2. enable is low for slots
* 10 and 11 of the first five levels, and changes only in track phases.
vvctrl vctrl 0 pwl(0 {vdd/2} {level0} {vdd/2} {level0 + 0.5n} {vlow} {level0 + span} {vlow} {level0 + span + 0.5n} {vdd/2}
+ {level0 + 2*span} {vdd/2} {level0 + 2*span + 0.5n} {vhigh} {level0 + 3*span} {vhigh} {level0 + 3*span + 0.5n} {vdd/2})
.param off0={level0 + 10*tref} on0={level0 + 12*tref - 0.5n}
venable enable_bar 0 pwl(0 0
+ {off0} 0 {off0 + edge} {vdd} {on0} {vdd} {on0 + edge} 0
+ {off0 + span} 0 {off0 + span + edge} {vdd} {on0 + span} {vdd} {on0 + span + edge} 0
+ {off0 + 2*span} 0 {off0 + 2*span + edge} {vdd} {on0 + 2*span} {vdd} {on0 + 2*span + edge} 0
+ {off0 + 3*span} 0 {off0 + 3*span + edge} {vdd} {on0 + 3*span} {vdd} {on0 + 3*span + edge} 0
+ {off0 + 4*span} 0 {off0 + 4*span + edge} {vdd} {on0 + 4*span} {vdd} {on0 + 4*span + edge} 0)
xen enable enable_bar vdd_drv 0 sg13g2_inv_1
vprecharge precharge_bar 0 {vdd}
xpc precharge precharge_bar vdd_drv 0 sg13g2_inv_1

* MAIN PATH
* The 0 V sources read the sspd input current and the pump current.
xsb vdd_sb 0 in_p in_n sb_p sb_n sample_clock vmid ibias_sb sampler_buffer
vsensep sb_p sspd_p 0
vsensen sb_n sspd_n 0
xsspd vdd_sspd 0 sspd_p sspd_n sample_clock ibias_sspd vcm enable vctrl_pump sspd
vpump vctrl_pump vctrl 0
xlf vdd_lf 0 vctrl vmid precharge loop_filter
xw_sb_p sb_p 0 cparasitic c=4f
xw_sb_n sb_n 0 cparasitic c=4f

* SECOND BUFFER INTO A STAND-IN OF THE DIVIDER CLOCK INPUT
* 55 fF into the clock pairs' gates, about 20 fF, as the cml_divider's input network.
xsbr vdd_sbr 0 in_p in_n sbr_p sbr_n sample_clock vmid ibias_sbr sampler_buffer
xdivp sbr_p 0 cap_cmim w=3.7e-6 l=3.7e-6 m=1
xdivn sbr_n 0 cap_cmim w=3.7e-6 l=3.7e-6 m=1
xw_sbr_p sbr_p 0 cparasitic c=4f
xw_sbr_n sbr_n 0 cparasitic c=4f

* PRECHARGE OF A SECOND FILTER FROM EMPTY
vmidcheck vmid_check 0 {vdd/2}
vprecheck precharge_check_bar 0 pwl(0 {vdd} 20n {vdd} {20n + edge} 0 420n 0 {420n + edge} {vdd})
xpcc precharge_check precharge_check_bar vdd_drv 0 sg13g2_inv_1
xlfc vdd_drv 0 vctrl_check vmid_check precharge_check loop_filter
.ic v(vctrl_check)=0 v(xlfc.zero)=0

.tran 1p {tstop} 0 6p
.options method=trap
* At slow transistors and -40 C the operating point fails at vmid without a shunt on every node.
.options rshunt=1e12

.control
set num_threads=1
run
rusage totaltime

let tank = v(in_p) - v(in_n)
let held = v(xsspd.hold_p) - v(xsspd.hold_n)
let pump = i(vpump)
let sspd_in = i(vsensep)
let i_sampler_buffer = -i(vsb)
let i_sampler_buffer_ref = -i(vsbr)
let i_sspd = -i(vsspd)
let i_loop_filter = -i(vlf)
* The figures are computed from these waveforms by bench/sspd_measure.py.
set wr_singlescale
set wr_vecnames
wrdata sspd_waves.txt v(sample_clock) tank held pump v(sb_p) v(sb_n) v(enable) v(vctrl) v(tank_p) v(in_p) sspd_in v(precharge_check) v(vctrl_check) v(xlfc.zero) v(vmid_check) i_sampler_buffer i_sampler_buffer_ref i_sspd i_loop_filter
shell python3 $ROOT/bench/sspd_measure.py sspd_waves.txt --start $&start_time --vdd $&vdd_value --tank-ohm $&tank_ohm --level-time $&level_time --level-span $&level_span
.endc

.end
