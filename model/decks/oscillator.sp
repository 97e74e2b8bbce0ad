Oscillator with its loads: frequency and amplitude against band and vctrl, stepped in one run

* SUPPLY AND BIAS
* The bias block is the real one. Its outputs that no block here takes go into diodes sized as
* their blocks' own.
vdd vdd 0 {vdd}
renable bias_enable vdd 2k
xbias vdd 0 bias_enable vmid vcm ibias_vco ibias_sb ibias_sbr ibias_sspd ibias_div ibias_c2c
+ ibias_ref ibias_fll ibias_out bias
xd_sspd ibias_sspd ibias_sspd 0 0 sg13_lv_nmos w=10u l=1u ng=10 m=1
xd_div ibias_div ibias_div 0 0 sg13_lv_nmos w=3u l=0.3u ng=1 m=1
xd_c2c ibias_c2c ibias_c2c 0 0 sg13_lv_nmos w=3u l=0.3u ng=1 m=1
xd_ref ibias_ref ibias_ref 0 0 sg13_lv_nmos w=3u l=0.3u ng=1 m=1
xd_fll ibias_fll ibias_fll 0 0 sg13_lv_nmos w=16u l=2u ng=4 m=1

* SAMPLE CLOCK
* Only the sampler buffers' switched-capacitor tail references take it here, so a kit inverter
* from the board's 100 MHz serves in place of the reference buffer.
vclock clock_source 0 pulse(0 {vdd} 2n 200p 200p 4.8n 10n)
rclock clock_source clock_in 50
xclock sample_clock clock_in vdd 0 sg13g2_inv_4
xw_sample sample_clock 0 cparasitic c=20f

* CONTROLS
* Band bits and vctrl follow the schedule that the script adds. vctrl is held through 100 ohm, and
* the MIM inside vco_core returns the varactors' ripple.
rband3 band3_source band3 2k
rband2 band2_source band2 2k
rband1 band1_source band1 2k
rband0 band0_source band0 2k
rctrl vctrl_source vctrl 100
xw_vctrl vctrl 0 cparasitic c=20f

* OSCILLATOR AND ITS LOADS
* The sampler buffers' outputs carry their wire loads only, because the SSPD and the divider behind
* them change the tank's load by well under a femtofarad through the buffers.
xcoil tank_p tank_n vdd coil
xvco vdd 0 tank_p tank_n vctrl band3 band2 band1 band0 ibias_vco vco_core
xsb vdd 0 tank_p tank_n sb_p sb_n sample_clock vmid ibias_sb sampler_buffer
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
* 10 fC across the tank starts the oscillator from a few millivolts, so its growth can be read.
ikick tank_n tank_p pulse(0 100u 0.1n 20p 20p 80p 1)

.options method=trap
.csparam stop={stop}
.csparam start={start}
.csparam preroll={preroll}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
if preroll > 0
  * The slow nodes (switched-capacitor tail references, bias, bank switches) settle with the
  * oscillator held off by the script; the run is preset from the last point.
  tran 10p $&stop $&start 200p
  wrdata oscillator_preroll.txt all
else
  save v(tank_p) v(tank_n) v(vctrl)
  tran 5p $&stop 0 5p
  let tank = v(tank_p) - v(tank_n)
  wrdata oscillator_waves.txt tank v(tank_p) v(vctrl)
end
.endc

.end
