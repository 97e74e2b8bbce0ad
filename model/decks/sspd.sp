SSPD path: a 3.2 GHz tank stand-in through the sampler buffer and SSPD into a held vctrl, sampled by the reference buffer

* SUPPLY AND BIAS
* The bias block is the real one. Its outputs that no block here takes go into diodes sized as
* their blocks' own.
vdd vdd 0 {vdd}
renable bias_enable vdd 2k
xbias vdd 0 bias_enable vmid vcm ibias_vco ibias_sb ibias_sbr ibias_sspd ibias_div ibias_c2c
+ ibias_ref ibias_fll ibias_out bias
xd_vco ibias_vco ibias_vco 0 0 sg13_lv_nmos w=10u l=1u ng=2 m=1
xd_sbr ibias_sbr ibias_sbr 0 0 sg13_lv_nmos w=10u l=1u ng=10 m=1
xd_div ibias_div ibias_div 0 0 sg13_lv_nmos w=3u l=0.3u ng=1 m=1
xd_c2c ibias_c2c ibias_c2c 0 0 sg13_lv_nmos w=3u l=0.3u ng=1 m=1
xd_fll ibias_fll ibias_fll 0 0 sg13_lv_nmos w=16u l=2u ng=4 m=1
xd_out ibias_out ibias_out 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 m=1

* TANK STAND-IN
* Each side swings by the tank's measured amplitude about vdd, through 100 ohm. The voltage of node
* offset (in ns) delays the sine, so that its rising crossing moves against the sampling instants;
* shift continues the sine of an earlier run.
btank_p tank_p 0 v = {vdd} + {amplitude} * sin(2 * pi * 3.2e9 * (time + {shift} - 1e-9 * v(offset)))
btank_n tank_n 0 v = {vdd} - {amplitude} * sin(2 * pi * 3.2e9 * (time + {shift} - 1e-9 * v(offset)))
rtank_p tank_p in_p 100
rtank_n tank_n in_n 100
xw_tank_p in_p 0 cparasitic c=20f
xw_tank_n in_n 0 cparasitic c=20f

* REFERENCE
* ref_in and the offset schedule come from the script: 100 MHz with 200 ps edges through 50 ohm.
rref ref_source ref_in 50
xref vdd 0 ref_in sample_clock pfd_reference ibias_ref vcm ref_buffer
xw_sample sample_clock 0 cparasitic c=20f
xw_pfdref pfd_reference 0 cparasitic c=5f
xpfd vdd 0 pfd_reference feedback_idle up dn pfd
rfeedback feedback_idle 0 2k
* The replica sampler buffer's clock input (about 5 fF of gates) is left as wire load, because the
* replica and the divider behind it would double the run time.
xw_sbr_clock sample_clock 0 cparasitic c=5f

* SAMPLER PATH
renable_sspd sspd_enable vdd 2k
xsb vdd 0 in_p in_n sb_p sb_n sample_clock vmid ibias_sb sampler_buffer
xw_sb_p sb_p 0 cparasitic c=4f
xw_sb_n sb_n 0 cparasitic c=4f
xsspd vdd 0 sb_p sb_n sample_clock ibias_sspd vcm sspd_enable pump sspd

* VCTRL
* Held at the lock voltage. vpump reads the pump's current (into vctrl is positive).
vpump pump vctrl 0
vctrl vctrl 0 {vlock}
xw_vctrl vctrl 0 cparasitic c=20f

.options method=trap
.csparam step={step}
.csparam stop={stop}
.csparam start={start}
.csparam preroll={preroll}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
if preroll > 0
  * The slow nodes (switched-capacitor tail references, bias) settle with the tank at rest; the
  * script presets the measuring runs from the last point.
  tran 10p $&stop $&start 200p
  wrdata sspd_preroll.txt all
else
  * The script names the nets whose last values preset the next run, in state_nodes.
  save v(sample_clock) v(ref_in) v(pfd_reference) v(in_p) v(in_n) v(sb_p) v(sb_n) v(xsspd.hold_p) v(xsspd.hold_n) i(vpump) $state_nodes
  tran $&step $&stop 0 $&step
  let tank = v(in_p) - v(in_n)
  let buffer = v(sb_p) - v(sb_n)
  let held = v(xsspd.hold_p) - v(xsspd.hold_n)
  let pump = i(vpump)
  wrdata sspd_waves.txt v(sample_clock) v(ref_in) v(pfd_reference) tank buffer held pump
  let last = length(time) - 1
  foreach node $state_nodes
    let value = v($node)[last]
    echo "state $node = $&value"
  end
end
.endc

.end
