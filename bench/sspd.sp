SSPD main path: sampler_buffer, sspd and loop_filter swept over the tank phase

.param fvco=3.2e9 tref=10n edge=40p tank_ohm=100 ibias=50u
.param tfirst=5n settle=25 offsets=11 per_level=15
.param offset_first=-26p offset_step=11p delay_guess=25p
.param vlow=0.3 vhigh={vdd - 0.3}
.param level0={tfirst + settle*tref - 4n} span={per_level*tref} tstop={tfirst + (settle + 3*per_level)*tref - 1n}
.csparam vdd_value={vdd}
.csparam start_time={tfirst + settle*tref - 1n}
.csparam tank_ohm={tank_ohm}

* PHASE SCHEDULE
* Sample k is taken at tfirst + k*tref. Each vctrl level spends per_level samples: one to settle, then the
* offsets in turn, then two with enable low. The tank phase moves early in the track phase before each sample.
.func sample_index(u) {max(floor(u) - settle, 0)}
.func offset_index(u) {min(max(sample_index(u) - per_level*floor(sample_index(u)/per_level) - 1, 0), offsets - 1)}
.func offset_at(u) {offset_first + offset_step*offset_index(u)}
.func ramp(u) {min((u - floor(u))/0.2, 1)}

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
bphase phase 0 v = 2*pi*fvco*(offset_at((time - tfirst)/tref - 0.55) - delay_guess - tfirst
+ + (offset_at((time - tfirst)/tref + 0.45) - offset_at((time - tfirst)/tref - 0.55))*ramp((time - tfirst)/tref + 0.45))
btankp tank_p 0 v = vdd + 0.5*sin(2*pi*fvco*time + v(phase))
btankn tank_n 0 v = vdd - 0.5*sin(2*pi*fvco*time + v(phase))
rtankp tank_p in_p {tank_ohm}
rtankn tank_n in_n {tank_ohm}

* REFERENCE STAND-IN
vref reference 0 pulse(0 {vdd} {tfirst - edge/2} {edge} {edge} {tref/2 - edge} {tref})
xdrv sample_clock reference vdd_drv 0 sg13g2_inv_8

* CONTROLS
* vctrl is held stiff at 0.3 V, vdd/2 and vdd - 0.3 V in turn. enable is low for samples 12 and 13 of each
* level, counted from 0, and changes only in track phases.
vvctrl vctrl 0 pwl(0 {vdd/2} {level0} {vdd/2} {level0 + 0.5n} {vlow} {level0 + span} {vlow} {level0 + span + 0.5n} {vdd/2}
+ {level0 + 2*span} {vdd/2} {level0 + 2*span + 0.5n} {vhigh})
venable enable_bar 0 pwl(0 0 {level0 + 12*tref} 0 {level0 + 12*tref + edge} {vdd} {level0 + 14*tref + 3.5n} {vdd} {level0 + 14*tref + 3.5n + edge} 0
+ {level0 + span + 12*tref} 0 {level0 + span + 12*tref + edge} {vdd} {level0 + span + 14*tref + 3.5n} {vdd} {level0 + span + 14*tref + 3.5n + edge} 0
+ {level0 + 2*span + 12*tref} 0 {level0 + 2*span + 12*tref + edge} {vdd} {level0 + 2*span + 14*tref + 3.5n} {vdd} {level0 + 2*span + 14*tref + 3.5n + edge} 0)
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

* SECOND BUFFER INTO A STAND-IN OF THE DIVIDER CLOCK INPUT
xsbr vdd_sbr 0 in_p in_n sbr_p sbr_n sample_clock vmid ibias_sbr sampler_buffer
xdivp sbr_p 0 cap_cmim w=5.7e-6 l=5.7e-6 m=1
xdivn sbr_n 0 cap_cmim w=5.7e-6 l=5.7e-6 m=1

* PRECHARGE OF A SECOND FILTER FROM EMPTY
vmidcheck vmid_check 0 {vdd/2}
vprecheck precharge_check_bar 0 pwl(0 {vdd} 20n {vdd} {20n + edge} 0 420n 0 {420n + edge} {vdd})
xpcc precharge_check precharge_check_bar vdd_drv 0 sg13g2_inv_1
xlfc vdd_drv 0 vctrl_check vmid_check precharge_check loop_filter
.ic v(vctrl_check)=0 v(xlfc.zero)=0

.tran 1p {tstop} 0 6p
.options method=trap

.control
set num_threads=1
run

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
shell python3 $ROOT/bench/sspd_measure.py sspd_waves.txt --start $&start_time --vdd $&vdd_value --tank-ohm $&tank_ohm
.endc

.end
