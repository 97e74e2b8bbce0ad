Oscillator with its loads and the SSPD behind its sampler buffer, held at the lock band, with a vctrl step

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
renable bias_enable vdd 2k
xbias vdd 0 bias_enable vmid vcm ibias_vco ibias_sb ibias_sbr ibias_sspd ibias_div ibias_c2c
+ ibias_ref ibias_fll ibias_out bias
xd_div ibias_div ibias_div 0 0 sg13_lv_nmos w=3u l=0.3u ng=1 m=1
xd_c2c ibias_c2c ibias_c2c 0 0 sg13_lv_nmos w=3u l=0.3u ng=1 m=1
xd_ref ibias_ref ibias_ref 0 0 sg13_lv_nmos w=3u l=0.3u ng=1 m=1
xd_fll ibias_fll ibias_fll 0 0 sg13_lv_nmos w=16u l=2u ng=4 m=1

* SAMPLE CLOCK
vclock clock_source 0 pulse(0 {vdd} 2n 200p 200p 4.8n 10n)
rclock clock_source clock_in 50
xclock sample_clock clock_in vdd 0 sg13g2_inv_4
xw_sample sample_clock 0 cparasitic c=20f

* CONTROLS
* The band is held from the start. vctrl steps by {step} at {step_time} through 100 ohm, and the MIM
* inside vco_core returns the varactors' ripple.
vband3 band3 0 {band3}
vband2 band2 0 {band2}
vband1 band1 0 {band1}
vband0 band0 0 {band0}
vctrl_source vctrl_source 0 pwl(0 {vtest} {step_time} {vtest} {step_time + 100p} {vtest + step})
rctrl vctrl_source vctrl 100
xw_vctrl vctrl 0 cparasitic c=20f

* OSCILLATOR AND ITS LOADS
* The SSPD loads the sampler buffer as in the loop; its pump is parked into a held node.
xcoil tank_p tank_n vdd coil
xvco vdd 0 tank_p tank_n vctrl band3 band2 band1 band0 ibias_vco vco_core
xsb vdd 0 tank_p tank_n sb_p sb_n sample_clock vmid ibias_sb sampler_buffer
xsspd vdd 0 sb_p sb_n sample_clock ibias_sspd vcm 0 pump_out sspd
vpump pump_out 0 {vtest}
xsbr vdd 0 tank_p tank_n sbr_p sbr_n sample_clock vmid ibias_sbr sampler_buffer
renable_out out_enable vdd 2k
xout vdd 0 tank_p tank_n clk_out_p clk_out_n ibias_out out_enable output_buffer
cphy_p clk_out_p 0 200f
cphy_n clk_out_n 0 200f
xw_tank_p tank_p 0 cparasitic c=20f
xw_tank_n tank_n 0 cparasitic c=20f
xw_sb_p sb_p 0 cparasitic c=4f
xw_sb_n sb_n 0 cparasitic c=4f
xw_sbr_p sbr_p 0 cparasitic c=4f
xw_sbr_n sbr_n 0 cparasitic c=4f
xw_out_p clk_out_p 0 cparasitic c=15f
xw_out_n clk_out_n 0 cparasitic c=15f

* KICK
ikick tank_n tank_p pulse(0 100u 0.1n 20p 20p 80p 1)

.options method=trap
.csparam stop={stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tank_p) v(tank_n) v(sb_p) v(sb_n) v(sample_clock) v(vctrl)
tran 5p $&stop 0 5p
let tank = v(tank_p) - v(tank_n)
let buffer = v(sb_p) - v(sb_n)
wrdata oscillator_step_waves.txt tank buffer v(sample_clock) v(vctrl)
.endc

.end
