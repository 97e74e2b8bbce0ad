vco_core start-up, amplitude, current and frequency at one band

.options method=trap
.include spice/coil.spice

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 50u

* CONTROLS
* Band 8 with vctrl at vdd/2.
vctrl_source vctrl_drive 0 {vdd/2}
rctrl vctrl_drive vctrl 1k
vband_high band_high 0 {vdd}
rband3 band_high band3 2k
rband2 0 band2 2k
rband1 0 band1 2k
rband0 0 band0 2k

* OSCILLATOR
xcoil tank_p tank_n vdd coil
xdut vdd 0 tank_p tank_n vctrl band3 band2 band1 band0 ibias vco_core

* LOOP FILTER STAND-IN
* C2 of the loop filter (1.5 pF) returns the varactors' second harmonic at vctrl.
xfilter vctrl 0 cap_cmim w=31.6u l=31.6u m=1

* TANK LOADS
* Stand-ins for the inputs of both sampler buffers and the output buffer, 18 fF a side each as
* their benches measure them, and the wire between blocks (20 fF a side). The vco bench runs the
* real blocks.
xload_p tank_p 0 cap_cmim w=5.9u l=5.9u m=1
xload_n tank_n 0 cap_cmim w=5.9u l=5.9u m=1
xwire_p tank_p 0 cparasitic C=20f
xwire_n tank_n 0 cparasitic C=20f

* KICK
ikick tank_n tank_p pulse(0 10u 10p 20p 20p 100p 1)

.control
set num_threads=1
tran 5p 30n 0 5p
let swing = vdd - v(tank_p)
let vdiff = v(tank_p) - v(tank_n)
meas tran start_time when swing=0.25 rise=1
meas tran t_first when vdiff=0 rise=1 td=15n
meas tran t_last when vdiff=0 rise=41 td=15n
meas tran v_high max v(tank_p) from=15n to=30n
meas tran v_low min v(tank_p) from=15n to=30n
meas tran i_supply avg i(vsup) from=15n to=30n
let startup_ns = start_time*1e9
let freq_ghz = 40/(t_last-t_first)/1e9
let amplitude_v = (v_high-v_low)/2
let core_ma = -i_supply*1e3
echo "startup_ns = $&startup_ns"
echo "freq_ghz = $&freq_ghz"
echo "amplitude_v = $&amplitude_v"
echo "core_ma = $&core_ma"
.endc

.end
