bias block: output currents, vmid and vcm, power, start-up and shut-down

* SUPPLY AND ENABLE
* The supply ramps in 1 us with enable high, enable drops at 3 us and returns at 5 us.
vdd vdd 0 pwl(0 0 1u {vdd})
ven enable_in 0 pwl(0 0 3u 0 3.05u {vdd} 5u {vdd} 5.05u 0)
xen enable enable_in vdd 0 sg13g2_inv_1

* DEVICE UNDER TEST
xdut vdd 0 enable vmid vcm pin_vco pin_sb pin_sbr pin_sspd pin_div pin_c2c pin_ref pin_fll pin_out bias

* LOADS
* Each pin sinks into the diode its block uses: the npn replica for vco_core, NMOS diodes elsewhere.
vm_vco pin_vco diode_vco 0
xq_vco diode_vco diode_vco 0 0 npn13G2 Nx=1
vm_sb pin_sb diode_sb 0
xd_sb diode_sb diode_sb 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
vm_sbr pin_sbr diode_sbr 0
xd_sbr diode_sbr diode_sbr 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
vm_sspd pin_sspd diode_sspd 0
xd_sspd diode_sspd diode_sspd 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
vm_div pin_div diode_div 0
xd_div diode_div diode_div 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
vm_c2c pin_c2c diode_c2c 0
xd_c2c diode_c2c diode_c2c 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
vm_ref pin_ref diode_ref 0
xd_ref diode_ref diode_ref 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
vm_fll pin_fll diode_fll 0
xd_fll diode_fll diode_fll 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
vm_out pin_out diode_out 0
xd_out diode_out diode_out 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 m=1

* PIN VOLTAGE SWEEP
* A second copy on a steady supply has every pin on one swept source.
vdd_sweep vdd_sweep 0 {vdd}
xen_sweep enable_sweep 0 vdd_sweep 0 sg13g2_inv_1
xsweep vdd_sweep 0 enable_sweep vmid_sweep vcm_sweep
+ sweep_vco sweep_sb sweep_sbr sweep_sspd sweep_div sweep_c2c sweep_ref sweep_fll sweep_out bias
vs_vco sweep_vco pin 0
vs_sb sweep_sb pin 0
vs_sbr sweep_sbr pin 0
vs_sspd sweep_sspd pin 0
vs_div sweep_div pin 0
vs_c2c sweep_c2c pin 0
vs_ref sweep_ref pin 0
vs_fll sweep_fll pin 0
vs_out sweep_out pin 0
vpin pin 0 0.6

.options method=trap
.control
set num_threads=1
set outputs = ( vco sb sbr sspd div c2c ref fll out )

* CURRENTS, REFERENCES AND POWER AFTER THE RAMP
tran 1n 6.5u
meas tran supply find v(vdd) at=2.9u
meas tran supply_current avg i(vdd) from=2.5u to=2.9u
meas tran vmid_v find v(vmid) at=2.9u
meas tran vcm_v find v(vcm) at=2.9u
let power_mw = -supply_current * supply * 1e3
let half = supply / 2
meas tran enable_time when v(enable)=$&half rise=1 td=5u
let ramp_us = 0
let enable_ns = 0
let off_max_ua = 0
* A failed meas keeps its old value, so each is reset to a telling one first.
foreach name $outputs
  let final = 0
  let ramp = 1
  let restart = 1
  let off = 1
  meas tran final find i(vm_$name) at=2.9u
  meas tran pin_v find v(pin_$name) at=2.9u
  let i90 = 0.9 * final
  meas tran ramp when i(vm_$name)=$&i90 rise=1
  meas tran restart when i(vm_$name)=$&i90 rise=1 td=5u
  meas tran off max i(vm_$name) from=4.5u to=4.95u
  let ua = final * 1e6
  let ramp_now = ramp * 1e6
  let restart_now = (restart - enable_time) * 1e9
  let off_now = off * 1e6
  echo "ibias_{$name}_ua = $&ua"
  echo "pin_{$name}_v = $&pin_v"
  let ramp_us = ramp_us gt ramp_now ? ramp_us : ramp_now
  let enable_ns = enable_ns gt restart_now ? enable_ns : restart_now
  let off_max_ua = off_max_ua gt off_now ? off_max_ua : off_now
end
echo "vmid_v = $&vmid_v"
echo "vcm_v = $&vcm_v"
echo "power_mw = $&power_mw"
echo "startup_ramp_us = $&ramp_us"
echo "startup_enable_ns = $&enable_ns"
echo "off_max_ua = $&off_max_ua"

* CURRENT AGAINST PIN VOLTAGE, 0.4 TO 0.9 V
dc vpin 0.4 0.9 0.05
let pin_shift_pct = 0
let pin_low_ua = 1e6
let pin_high_ua = 0
foreach name $outputs
  let low = i(vs_$name)[0] * 1e6
  let high = i(vs_$name)[10] * 1e6
  let shift = 100 * abs(high - low) / low
  let pin_shift_pct = pin_shift_pct gt shift ? pin_shift_pct : shift
  let pin_low_ua = pin_low_ua lt high ? pin_low_ua : high
  let pin_high_ua = pin_high_ua gt low ? pin_high_ua : low
end
echo "pin_shift_pct = $&pin_shift_pct"
echo "pin_sweep_min_ua = $&pin_low_ua"
echo "pin_sweep_max_ua = $&pin_high_ua"
.endc
.end
