vco_core tuning over 16 bands and three vctrl values with its real loads and bias, and the vctrl drift over temperature

.options method=trap
.include spice/coil.spice

* A 1 Tohm shunt on every node lets the operating point converge at the slow corner and -40 C.
.options rshunt=1e12

* PRESETS
* Slow nodes of the sampler buffers' switched-capacitor tails and of the output buffer's gate bias,
* which take 100 to 150 ns to settle. Each run starts with them at the levels of a settled run.
.param sb_sc_node={vdd/2} sb_ota_out={0.41*vdd} sb_comp={0.41*vdd} sb_copy_gate={0.41*vdd} sb_gate_bias={0.75*vdd}
.param sbr_sc_node={vdd/2} sbr_ota_out={0.41*vdd} sbr_comp={0.41*vdd} sbr_copy_gate={0.41*vdd} sbr_gate_bias={0.75*vdd}
.param out_gate_bias={0.8*vdd}

* SUPPLIES
* One source for each block, so that each block's current reads apart.
vsup vdd 0 {vdd}
vsup_sb vdd_sb 0 {vdd}
vsup_sbr vdd_sbr 0 {vdd}
vsup_sspd vdd_sspd 0 {vdd}
vsup_out vdd_out 0 {vdd}
vsup_div vdd_div 0 {vdd}
vsup_bias vdd_bias 0 {vdd}
vlogic vlogic 0 {vdd}

* CONTROLS
* Band bits are static levels through 2 kohm, set by the control code below. vctrl comes through
* 200 ohm, so that its level settles within a nanosecond, while the core's own C2 carries the
* varactors' ripple as in the loop.
vctrl_source vctrl_drive 0 {vdd/2}
rctrl vctrl_drive vctrl 200
vband3 band3_drive 0 0
vband2 band2_drive 0 0
vband1 band1_drive 0 0
vband0 band0_drive 0 0
rband3 band3_drive band3 2k
rband2 band2_drive band2 2k
rband1 band1_drive band1 2k
rband0 band0_drive band0 2k
xbias_enable bias_enable 0 vlogic 0 sg13g2_inv_1
xout_enable out_enable 0 vlogic 0 sg13g2_inv_1
xsspd_enable sspd_enable vlogic vlogic 0 sg13g2_inv_1

* REFERENCE
* The sample clock refreshes the sampler buffers' tails and clocks the sspd's switches.
vref reference 0 pulse(0 {vdd} 1n 40p 40p 4.96n 10n)
xref sample_clock reference vlogic 0 sg13g2_inv_8

* OSCILLATOR AND ITS LOADS
* As the top level places them: both sampler buffers, the sspd with its pump parked, the divider
* and the output buffer into the PHY, all on the bias block.
xcoil tank_p tank_n vdd coil
xvco vdd 0 tank_p tank_n vctrl band3 band2 band1 band0 ibias_vco vco_core
xout vdd_out 0 tank_p tank_n clk_out_p clk_out_n ibias_out out_enable output_buffer
xsb vdd_sb 0 tank_p tank_n sb_p sb_n sample_clock vmid ibias_sb sampler_buffer
xsspd vdd_sspd 0 sb_p sb_n sample_clock ibias_sspd vcm sspd_enable vctrl sspd
xsbr vdd_sbr 0 tank_p tank_n sbr_p sbr_n sample_clock vmid ibias_sbr sampler_buffer
xdiv vdd_div 0 sbr_p sbr_n div_i_p div_i_n div_q_p div_q_n ibias_div cml_divider
xbias vdd_bias 0 bias_enable vmid vcm ibias_vco ibias_sb ibias_sbr ibias_sspd ibias_div ibias_c2c
+ ibias_ref ibias_fll ibias_out bias

* LOOP FILTER
* C2 sits inside vco_core, so the filter adds only R and C1 behind it, as in the loop.
rprecharge precharge 0 2k
xlf vdd 0 vctrl vmid precharge loop_filter

* LOADS OF THE BLOCKS LEFT OUT
* The PHY, the converter's input pair on the divider (about 8 fF a side) and the bias lines of blocks
* not placed. The converter is left out because its CMOS edges cost more time than the rest of the
* deck, and it loads only the divider.
xphy_p clk_out_p 0 cap_cmim w=11.55u l=11.55u m=1
xphy_n clk_out_n 0 cap_cmim w=11.55u l=11.55u m=1
xc2c_p div_i_p 0 cparasitic c=8f
xc2c_n div_i_n 0 cparasitic c=8f
xdiode_c2c ibias_c2c ibias_c2c 0 0 sg13_lv_nmos w=4u l=1u
xdiode_ref ibias_ref ibias_ref 0 0 sg13_lv_nmos w=4u l=1u
xdiode_fll ibias_fll ibias_fll 0 0 sg13_lv_nmos w=4u l=1u

* WIRE LOADS
* As the top level estimates them.
xw_tank_p tank_p 0 cparasitic c=20f
xw_tank_n tank_n 0 cparasitic c=20f
xw_sb_p sb_p 0 cparasitic c=4f
xw_sb_n sb_n 0 cparasitic c=4f
xw_sbr_p sbr_p 0 cparasitic c=4f
xw_sbr_n sbr_n 0 cparasitic c=4f
xw_div_q_p div_q_p 0 cparasitic c=6f
xw_div_q_n div_q_n 0 cparasitic c=6f
xw_sample sample_clock 0 cparasitic c=20f
xw_vctrl vctrl 0 cparasitic c=20f
xw_vmid vmid 0 cparasitic c=20f
xw_vcm vcm 0 cparasitic c=20f
xw_i_vco ibias_vco 0 cparasitic c=20f
xw_i_sb ibias_sb 0 cparasitic c=20f
xw_i_sbr ibias_sbr 0 cparasitic c=20f
xw_i_sspd ibias_sspd 0 cparasitic c=20f
xw_i_div ibias_div 0 cparasitic c=20f
xw_i_c2c ibias_c2c 0 cparasitic c=20f
xw_i_out ibias_out 0 cparasitic c=20f
xw_out_p clk_out_p 0 cparasitic c=15f
xw_out_n clk_out_n 0 cparasitic c=15f

* START
* A 0.3 pC kick puts about 0.25 V on the tank, so the oscillation is near its amplitude within 2 ns.
* The divider's latches start apart so that they toggle.
ikick tank_n tank_p pulse(0 3m 10p 20p 20p 100p 1)
.ic v(div_i_p)={vdd - 0.1} v(div_i_n)={vdd - 0.3} v(div_q_p)={vdd - 0.1} v(div_q_n)={vdd - 0.3}
.ic v(xsb.sc_node)={sb_sc_node} v(xsb.ota_out)={sb_ota_out} v(xsb.comp)={sb_comp}
+ v(xsb.copy_gate)={sb_copy_gate} v(xsb.gate_bias)={sb_gate_bias}
.ic v(xsbr.sc_node)={sbr_sc_node} v(xsbr.ota_out)={sbr_ota_out} v(xsbr.comp)={sbr_comp}
+ v(xsbr.copy_gate)={sbr_copy_gate} v(xsbr.gate_bias)={sbr_gate_bias}
.ic v(xout.gate_bias)={out_gate_bias}

* TEMPERATURE SENSE
* A 1 mA source into 1 kohm with tc1 = 1e-3 reads the run temperature as 1 V + 1 mV/K about 27 C.
isense 0 temp_sense 1m
rsense temp_sense 0 1k tc1=1e-3

.control
set num_threads=1
set preset_nodes = ( sc_node ota_out comp copy_gate gate_bias )
save v(vdd) v(tank_p) v(tank_n) v(xvco.base_p) @q.xvco.xq1.qnpn13g2[ic] i(vsup) v(temp_sense)

* CORNER
setplot const
let supply = 0
let corner_temp = 0
op
let const.supply[0] = v(vdd)
let const.corner_temp[0] = 27 + (v(temp_sense) - 1)/1e-3
destroy all
setplot const
let vctrl_set = vector(3)
let vctrl_set[0] = 0.3
let vctrl_set[1] = supply/2
let vctrl_set[2] = supply - 0.3
let freq = vector(48)
let amplitude = vector(16)
let current = vector(16)
let target = 3.2e9
let collector_peak_v = 0
let vcb_max_v = 0
let vbc_max_v = -1
let vce_conducting_max_v = 0
let settled_ghz = 0

* SETTLING RUN
* Band 8 at vdd/2 for 150 ns. Its last 20 ns give the presets, the settled frequency against which
* the short runs are checked, the delay of each sampler buffer from the tank crossing, the ripple
* that the varactors leave on vctrl, and the power of each block.
alter vband3 dc = $&supply
save i(vsup_sb) i(vsup_sbr) i(vsup_sspd) i(vsup_out) i(vsup_div) i(vsup_bias) v(xout.gate_bias)
save v(sb_p) v(sb_n) v(sbr_p) v(sbr_n) v(vctrl)
foreach name $preset_nodes
  save v(xsb.{$name}) v(xsbr.{$name})
end
tran 5p 150n 0 5p
let vdiff = v(tank_p) - v(tank_n)
meas tran edge_first when vdiff=0 rise=1 td=140n
meas tran edge_last when vdiff=0 rise=31 td=140n
let const.settled_ghz[0] = 30/(edge_last - edge_first)/1e9
let sampler_diff = v(sb_p) - v(sb_n)
let replica_diff = v(sbr_p) - v(sbr_n)
meas tran sampler_first when sampler_diff=0 rise=1 td=$&edge_first
meas tran replica_first when replica_diff=0 rise=1 td=$&edge_first
let sampler_delay_ps = (sampler_first - edge_first)*1e12
let replica_delay_ps = (replica_first - edge_first)*1e12
echo "sampler_delay_ps = $&sampler_delay_ps"
echo "replica_delay_ps = $&replica_delay_ps"
meas tran ripple pp v(vctrl) from=140n to=150n
let vctrl_ripple_mv = ripple*1e3
echo "vctrl_ripple_mv = $&vctrl_ripple_mv"
foreach name $preset_nodes
  meas tran level avg v(xsb.{$name}) from=130n to=150n
  alterparam sb_{$name} = $&level
  meas tran level avg v(xsbr.{$name}) from=130n to=150n
  alterparam sbr_{$name} = $&level
end
meas tran level avg v(xout.gate_bias) from=130n to=150n
alterparam out_gate_bias = $&level
meas tran drawn_vco_core avg i(vsup) from=130n to=150n
meas tran drawn_sampler_buffer avg i(vsup_sb) from=130n to=150n
meas tran drawn_sampler_buffer_ref avg i(vsup_sbr) from=130n to=150n
meas tran drawn_sspd avg i(vsup_sspd) from=130n to=150n
meas tran drawn_output_buffer avg i(vsup_out) from=130n to=150n
meas tran drawn_cml_divider avg i(vsup_div) from=130n to=150n
meas tran drawn_bias avg i(vsup_bias) from=130n to=150n
foreach block vco_core sampler_buffer sampler_buffer_ref sspd output_buffer cml_divider bias
  let power = -drawn_{$block}*const.supply*1e3
  echo "power_{$block}_mw = $&power"
end
destroy all
reset
save v(vdd) v(tank_p) v(tank_n) v(xvco.base_p) @q.xvco.xq1.qnpn13g2[ic] i(vsup) v(temp_sense)

* BAND SWEEP
* Each run settles for 2.5 ns and counts 6 periods after that. The largest collector voltage, the
* collector-base voltage either way, and the largest collector voltage while the device carries at
* least a tenth of its peak collector current are kept over every run. The current is that of the
* kit model's own device inside one core transistor.
let k = 0
while k < 16
  let bit3 = floor(k/8)
  let bit2 = floor(k/4) - 2*floor(k/8)
  let bit1 = floor(k/2) - 2*floor(k/4)
  let bit0 = k - 2*floor(k/2)
  let level3 = bit3*supply
  let level2 = bit2*supply
  let level1 = bit1*supply
  let level0 = bit0*supply
  alter vband3 dc = $&level3
  alter vband2 dc = $&level2
  alter vband1 dc = $&level1
  alter vband0 dc = $&level0
  let j = 0
  while j < 3
    let level = vctrl_set[j]
    alter vctrl_source dc = $&level
    tran 5p 5n 0 5p
    let vdiff = v(tank_p) - v(tank_n)
    meas tran edge_first when vdiff=0 rise=1 td=2.5n
    meas tran edge_last when vdiff=0 rise=7 td=2.5n
    meas tran tank_high max v(tank_p) from=2.5n to=5n
    meas tran tank_low min v(tank_p) from=2.5n to=5n
    meas tran supply_current avg i(vsup) from=2.5n to=5n
    let reverse = v(tank_p) - v(xvco.base_p)
    let forward = v(xvco.base_p) - v(tank_p)
    meas tran reverse_peak max reverse from=2.5n to=5n
    meas tran forward_peak max forward from=2.5n to=5n
    let collector_current = @q.xvco.xq1.qnpn13g2[ic]
    meas tran current_peak max collector_current from=2.5n to=5n
    let conducting = (collector_current ge 0.1*current_peak) * (time ge 2.5n)
    let carried = v(tank_p)*conducting
    meas tran carried_peak max carried from=2.5n to=5n
    let const.freq[3*k+j] = 6/(edge_last - edge_first)
    if tank_high > const.collector_peak_v
      let const.collector_peak_v[0] = tank_high
    end
    if reverse_peak > const.vcb_max_v
      let const.vcb_max_v[0] = reverse_peak
    end
    if forward_peak > const.vbc_max_v
      let const.vbc_max_v[0] = forward_peak
    end
    if carried_peak > const.vce_conducting_max_v
      let const.vce_conducting_max_v[0] = carried_peak
    end
    if j = 1
      let const.amplitude[k] = (tank_high - tank_low)/2
      let const.current[k] = -supply_current
    end
    destroy all
    let j = j + 1
  end
  let k = k + 1
end

* FIGURES OF THE SWEEP
setplot const
let f_low_ghz = freq[0]/1e9
let f_high_ghz = freq[47]/1e9
let settle_error_ppm = 1e6*(freq[25]/1e9/settled_ghz - 1)
let overlap_min_pct = 1e6
let kvco_min_mhz_per_v = 1e6
let kvco_max_mhz_per_v = 0
let reach_min_steps = 1e6
let k = 0
while k < 16
  let f_bottom = freq[3*k]
  let f_centre = freq[3*k+1]
  let f_top = freq[3*k+2]
  let lower = (f_centre - f_bottom)/(vctrl_set[1] - vctrl_set[0])/1e6
  let upper = (f_top - f_centre)/(vctrl_set[2] - vctrl_set[1])/1e6
  if lower < kvco_min_mhz_per_v
    let kvco_min_mhz_per_v = lower
  end
  if upper < kvco_min_mhz_per_v
    let kvco_min_mhz_per_v = upper
  end
  if lower > kvco_max_mhz_per_v
    let kvco_max_mhz_per_v = lower
  end
  if upper > kvco_max_mhz_per_v
    let kvco_max_mhz_per_v = upper
  end
  if k < 15
    let overlap = 100*(f_top - freq[3*k+3])/(freq[3*k+4] - f_centre)
    if overlap < overlap_min_pct
      let overlap_min_pct = overlap
    end
  end
  if k = 0
    let band_step = freq[4] - freq[1]
  end
  if k = 15
    let band_step = freq[46] - freq[43]
  end
  if k > 0
    if k < 15
      let band_step = (freq[3*k+4] - freq[3*k-2])/2
    end
  end
  let reach = (f_top - f_bottom)/band_step
  if reach < reach_min_steps
    let reach_min_steps = reach
  end
  let f_bottom_ghz = f_bottom/1e9
  let f_centre_ghz = f_centre/1e9
  let f_top_ghz = f_top/1e9
  let band_amplitude = amplitude[k]
  echo "band $&k: $&f_bottom_ghz $&f_centre_ghz $&f_top_ghz GHz, K_VCO $&lower $&upper MHz/V, reach $&reach steps, amplitude $&band_amplitude V"
  let k = k + 1
end
let core_ma = mean(current)*1e3
let amplitude_min_v = vecmin(amplitude)
let amplitude_max_v = vecmax(amplitude)

* DRIFT BAND
* At the corner's own temperature, the band that puts 3.2 GHz nearest vdd/2, as the band search
* would leave it.
let drift_band = 0
let best_distance = 1e6
let k = 0
while k < 16
  if target < freq[3*k+1]
    let estimate = vctrl_set[0] + (target - freq[3*k])*(vctrl_set[1] - vctrl_set[0])/(freq[3*k+1] - freq[3*k])
  else
    let estimate = vctrl_set[1] + (target - freq[3*k+1])*(vctrl_set[2] - vctrl_set[1])/(freq[3*k+2] - freq[3*k+1])
  end
  if abs(estimate - vctrl_set[1]) < best_distance
    let best_distance = abs(estimate - vctrl_set[1])
    let drift_band = k
    let drift_estimate = estimate
  end
  let k = k + 1
end
let bit3 = floor(drift_band/8)
let bit2 = floor(drift_band/4) - 2*floor(drift_band/8)
let bit1 = floor(drift_band/2) - 2*floor(drift_band/4)
let bit0 = drift_band - 2*floor(drift_band/2)
let level3 = bit3*supply
let level2 = bit2*supply
let level1 = bit1*supply
let level0 = bit0*supply
* K_VCO where the band puts 3.2 GHz, from the parabola through the band's three points: its slope
* moves linearly from one half's secant at that half's middle to the other's.
let lower_kvco = (freq[3*drift_band+1] - freq[3*drift_band])/(vctrl_set[1] - vctrl_set[0])
let upper_kvco = (freq[3*drift_band+2] - freq[3*drift_band+1])/(vctrl_set[2] - vctrl_set[1])
let lower_middle = (vctrl_set[0] + vctrl_set[1])/2
let upper_middle = (vctrl_set[1] + vctrl_set[2])/2
let kvco_lock_mhz_per_v = (lower_kvco + (upper_kvco - lower_kvco)*(drift_estimate - lower_middle)/(upper_middle - lower_middle))/1e6

* DRIFT RUNS
* Step 0 is the corner's own temperature, then the far end(s) of -40 to 105 C. Each far end first
* runs the band for 60 ns to settle the presets at its temperature. Each step then runs the band at
* the vctrl that the sweep gives for 3.2 GHz, corrects it with K_VCO at that point, runs again and
* corrects once more. The temperature set by option holds until reset.
let temps = vector(3)
let temps[0] = corner_temp
let temp_count = 2
if corner_temp < 0
  let temps[1] = 105
end
if corner_temp > 60
  let temps[1] = -40
end
if corner_temp >= 0
  if corner_temp <= 60
    let temps[1] = -40
    let temps[2] = 105
    let temp_count = 3
  end
end
let drift_vctrl = vector(3)
let point = vector(2)
let tried = vector(2)
let t = 0
while t < temp_count
  let run_temp = temps[t]
  if t > 0
    option temp = $&run_temp
    alter vband3 dc = $&level3
    alter vband2 dc = $&level2
    alter vband1 dc = $&level1
    alter vband0 dc = $&level0
    alter vctrl_source dc = $&drift_estimate
    foreach name $preset_nodes
      save v(xsb.{$name}) v(xsbr.{$name})
    end
    save v(xout.gate_bias)
    tran 5p 60n 0 5p
    foreach name $preset_nodes
      meas tran level avg v(xsb.{$name}) from=50n to=60n
      alterparam sb_{$name} = $&level
      meas tran level avg v(xsbr.{$name}) from=50n to=60n
      alterparam sbr_{$name} = $&level
    end
    meas tran level avg v(xout.gate_bias) from=50n to=60n
    alterparam out_gate_bias = $&level
    destroy all
    reset
    option temp = $&run_temp
    save v(tank_p) v(tank_n)
  end
  alter vband3 dc = $&level3
  alter vband2 dc = $&level2
  alter vband1 dc = $&level1
  alter vband0 dc = $&level0
  let level = drift_estimate
  let j = 0
  while j < 2
    alter vctrl_source dc = $&level
    tran 5p 5n 0 5p
    let vdiff = v(tank_p) - v(tank_n)
    meas tran edge_first when vdiff=0 rise=1 td=2.5n
    meas tran edge_last when vdiff=0 rise=7 td=2.5n
    let const.point[j] = 6/(edge_last - edge_first)
    let const.tried[j] = level
    destroy all
    setplot const
    if j = 0
      let level = level + (target - point[0])/(kvco_lock_mhz_per_v*1e6)
    end
    let j = j + 1
  end
  let drift_vctrl[t] = tried[1] + (target - point[1])/(kvco_lock_mhz_per_v*1e6)
  let shown_temp = temps[t]
  let shown_vctrl = drift_vctrl[t]
  echo "drift: band $&drift_band at $&shown_temp C needs vctrl $&shown_vctrl V"
  let t = t + 1
end
reset
let drift_vctrl_low_v = drift_vctrl[0]
let drift_vctrl_high_v = drift_vctrl[0]
let t = 1
while t < temp_count
  if drift_vctrl[t] < drift_vctrl_low_v
    let drift_vctrl_low_v = drift_vctrl[t]
  end
  if drift_vctrl[t] > drift_vctrl_high_v
    let drift_vctrl_high_v = drift_vctrl[t]
  end
  let t = t + 1
end

* USABLE RANGE LEFT AFTER THE DRIFT
let drift_margin_mv = 1000*(drift_vctrl_low_v - 0.3)
let upper_margin_mv = 1000*(supply - 0.3 - drift_vctrl_high_v)
if upper_margin_mv lt drift_margin_mv
  let drift_margin_mv = upper_margin_mv
end

* FIGURES
echo "f_low_ghz = $&f_low_ghz"
echo "f_high_ghz = $&f_high_ghz"
echo "overlap_min_pct = $&overlap_min_pct"
echo "kvco_min_mhz_per_v = $&kvco_min_mhz_per_v"
echo "kvco_max_mhz_per_v = $&kvco_max_mhz_per_v"
echo "kvco_lock_mhz_per_v = $&kvco_lock_mhz_per_v"
echo "reach_min_steps = $&reach_min_steps"
echo "core_ma = $&core_ma"
echo "amplitude_min_v = $&amplitude_min_v"
echo "amplitude_max_v = $&amplitude_max_v"
echo "collector_peak_v = $&collector_peak_v"
echo "vcb_max_v = $&vcb_max_v"
echo "vbc_max_v = $&vbc_max_v"
echo "vce_conducting_max_v = $&vce_conducting_max_v"
echo "settled_ghz = $&settled_ghz"
echo "settle_error_ppm = $&settle_error_ppm"
echo "drift_band = $&drift_band"
echo "drift_vctrl_low_v = $&drift_vctrl_low_v"
echo "drift_vctrl_high_v = $&drift_vctrl_high_v"
echo "drift_margin_mv = $&drift_margin_mv"
rusage totaltime
.endc

.end
