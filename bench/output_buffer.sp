output buffer: swing into the PHY load, supply current and tank load at 3.2 GHz

* SUPPLIES
vdd vdd 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vdd_out vdd_out 0 {vdd}
vdd_ideal vdd_ideal 0 {vdd}

* TANK STAND-IN
* 0.5 V peak a side around vdd through 100 ohm, as the tank drives it.
vtank_p tank_p 0 dc {vdd} sin({vdd} 0.5 3.2g 0 0 0)
vtank_n tank_n 0 dc {vdd} sin({vdd} 0.5 3.2g 0 0 180)
rtank_p tank_p feed_p 100
rtank_n tank_n in_n 100
vin_p feed_p in_p 0
rtank_ideal_p tank_p in_ideal_p 100
rtank_ideal_n tank_n in_ideal_n 100

* ENABLES
* Both buffers are enabled until 12 ns, the bias block all the time.
ven enable_in 0 pwl(0 0 12n 0 12.05n {vdd})
xen enable enable_in vdd 0 sg13g2_inv_1
xen_bias enable_bias 0 vdd 0 sg13g2_inv_1

* BIAS BLOCK
xbias vdd_bias 0 enable_bias vmid vcm pin_vco pin_sb pin_sbr pin_sspd pin_div pin_c2c pin_ref pin_fll ibias bias
xq_vco pin_vco pin_vco 0 0 npn13G2 Nx=1
xd_sb pin_sb pin_sb 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xd_sbr pin_sbr pin_sbr 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xd_sspd pin_sspd pin_sspd 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xd_div pin_div pin_div 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xd_c2c pin_c2c pin_c2c 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xd_ref pin_ref pin_ref 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xd_fll pin_fll pin_fll 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

* BUFFER ON THE BIAS BLOCK, INTO THE PHY LOAD
xdut vdd_out 0 in_p in_n out_p out_n ibias enable output_buffer
xload_p out_p 0 cap_cmim w=11.55u l=11.55u m=1
xload_n out_n 0 cap_cmim w=11.55u l=11.55u m=1

* SECOND BUFFER ON A 50 UA SOURCE
iref vdd ibias_ideal 50u
xideal vdd_ideal 0 in_ideal_p in_ideal_n out_ideal_p out_ideal_n ibias_ideal enable output_buffer
xload_ideal_p out_ideal_p 0 cap_cmim w=11.55u l=11.55u m=1
xload_ideal_n out_ideal_n 0 cap_cmim w=11.55u l=11.55u m=1

.options method=trap
.control
set num_threads=1
tran 2p 40n

* SWING AND SUPPLY, 16 CYCLES
let out_diff = v(out_p) - v(out_n)
meas tran out_max max out_diff from=5n to=10n
meas tran out_min min out_diff from=5n to=10n
let ideal_diff = v(out_ideal_p) - v(out_ideal_n)
meas tran ideal_max max ideal_diff from=5n to=10n
meas tran ideal_min min ideal_diff from=5n to=10n
meas tran out_current avg i(vdd_out) from=5n to=10n
meas tran ideal_current avg i(vdd_ideal) from=5n to=10n
meas tran off_current avg i(vdd_out) from=35n to=40n
meas tran ibias_a find i(vdd_bias) at=10n
meas tran supply find v(vdd) at=10n
let swing_diff_peak_v = (out_max - out_min) / 2
let swing_diff_peak_ideal_v = (ideal_max - ideal_min) / 2
let supply_ma = -out_current * 1e3
let supply_ideal_ma = -ideal_current * 1e3
let power_mw = supply_ma * supply
let off_supply_ua = -off_current * 1e6

* TANK LOAD
* The fundamental of the current into in_p over that of its voltage gives the load.
let omega = 2 * pi * 3.2e9
let tank_ac = v(in_p) - supply
let v_cos = tank_ac * cos(omega * time)
let v_sin = tank_ac * sin(omega * time)
let i_cos = i(vin_p) * cos(omega * time)
let i_sin = i(vin_p) * sin(omega * time)
meas tran vc integ v_cos from=5n to=10n
meas tran vs integ v_sin from=5n to=10n
meas tran ic integ i_cos from=5n to=10n
meas tran is integ i_sin from=5n to=10n
let norm = vc * vc + vs * vs
let input_load_ff = 1e15 * (ic * vs - is * vc) / norm / omega
let input_shunt_kohm = 1e-3 * norm / (ic * vc + is * vs)
let input_peak_v = 2 * sqrt(norm) / 5n

echo "swing_diff_peak_v = $&swing_diff_peak_v"
echo "supply_ma = $&supply_ma"
echo "power_mw = $&power_mw"
echo "swing_diff_peak_ideal_v = $&swing_diff_peak_ideal_v"
echo "supply_ideal_ma = $&supply_ideal_ma"
echo "off_supply_ua = $&off_supply_ua"
echo "input_load_ff = $&input_load_ff"
echo "input_shunt_kohm = $&input_shunt_kohm"
echo "input_peak_v = $&input_peak_v"
.endc
.end
