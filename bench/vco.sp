vco_core tuning over 16 bands and three vctrl values, with the vctrl drift over temperature

.options method=trap
.include spice/coil.spice

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 50u

* CONTROLS
* Band bits are static levels through 2 kohm, set by the control code below.
vctrl_source vctrl_drive 0 {vdd/2}
rctrl vctrl_drive vctrl 1k
vband3 band3_drive 0 0
vband2 band2_drive 0 0
vband1 band1_drive 0 0
vband0 band0_drive 0 0
rband3 band3_drive band3 2k
rband2 band2_drive band2 2k
rband1 band1_drive band1 2k
rband0 band0_drive band0 2k

* OSCILLATOR
xcoil tank_p tank_n vdd coil
xdut vdd 0 tank_p tank_n vctrl band3 band2 band1 band0 ibias vco_core

* LOOP FILTER STAND-IN
* C2 of the loop filter (1.5 pF) returns the varactors' second harmonic at vctrl.
xfilter vctrl 0 cap_cmim w=31.6u l=31.6u m=1

* TANK LOADS
* Stand-ins for two sampler_buffer inputs and one output_buffer input (80 fF a side) and the
* wire between blocks (20 fF a side). Replace them with the real blocks when those cells land.
xload_p tank_p 0 cap_cmim w=7.25u l=7.25u m=1
xload_n tank_n 0 cap_cmim w=7.25u l=7.25u m=1
xwire_p tank_p 0 cparasitic C=20f
xwire_n tank_n 0 cparasitic C=20f

* KICK
ikick tank_n tank_p pulse(0 100u 10p 20p 20p 100p 1)

* TEMPERATURE SENSE
* A 1 mA source into 1 kohm with tc1 = 1e-3 reads the run temperature as 1 V + 1 mV/K about 27 C.
isense 0 temp_sense 1m
rsense temp_sense 0 1k tc1=1e-3

.control
set num_threads=1
save v(vdd) v(tank_p) v(tank_n) i(vsup) v(temp_sense)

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

* BAND SWEEP
* Each run settles for 7 ns and counts 25 periods after that.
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
    tran 5p 17n 0 5p
    let vdiff = v(tank_p) - v(tank_n)
    meas tran edge_first when vdiff=0 rise=1 td=7n
    meas tran edge_last when vdiff=0 rise=26 td=7n
    meas tran tank_high max v(tank_p) from=7n to=17n
    meas tran tank_low min v(tank_p) from=7n to=17n
    meas tran supply_current avg i(vsup) from=7n to=17n
    let const.freq[3*k+j] = 25/(edge_last - edge_first)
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
alter vband3 dc = $&level3
alter vband2 dc = $&level2
alter vband1 dc = $&level1
alter vband0 dc = $&level0

* DRIFT RUNS
* Step 0 is the corner's own temperature, then the far end(s) of -40 to 105 C. Each step runs
* the band at the three vctrl values, interpolates to 3.2 GHz, runs there and corrects once
* with the local slope. The temperature set by option holds until reset.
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
let point = vector(4)
let t = 0
while t < temp_count
  if t > 0
    let run_temp = temps[t]
    option temp = $&run_temp
  end
  let j = 0
  while j < 4
    if j < 3
      let level = vctrl_set[j]
    else
      if target < point[1]
        let slope = (point[1] - point[0])/(vctrl_set[1] - vctrl_set[0])
        let level = vctrl_set[0] + (target - point[0])/slope
      else
        let slope = (point[2] - point[1])/(vctrl_set[2] - vctrl_set[1])
        let level = vctrl_set[1] + (target - point[1])/slope
      end
    end
    alter vctrl_source dc = $&level
    tran 5p 17n 0 5p
    let vdiff = v(tank_p) - v(tank_n)
    meas tran edge_first when vdiff=0 rise=1 td=7n
    meas tran edge_last when vdiff=0 rise=26 td=7n
    let const.point[j] = 25/(edge_last - edge_first)
    destroy all
    let j = j + 1
  end
  setplot const
  let drift_vctrl[t] = level + (target - point[3])/slope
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
echo "reach_min_steps = $&reach_min_steps"
echo "core_ma = $&core_ma"
echo "amplitude_min_v = $&amplitude_min_v"
echo "amplitude_max_v = $&amplitude_max_v"
echo "drift_vctrl_low_v = $&drift_vctrl_low_v"
echo "drift_vctrl_high_v = $&drift_vctrl_high_v"
echo "drift_margin_mv = $&drift_margin_mv"
.endc

.end
