Bias block: output currents into their blocks' input devices, vmid, vcm and start-up from enable

* SUPPLY AND ENABLE
* The supply is up from the start. enable rises at 20 ns through a kit buffer.
vdd vdd 0 {vdd}
ven enable_source 0 pwl(0 0 20n 0 20.05n {vdd})
xen enable enable_source vdd 0 sg13g2_buf_1

* DEVICE UNDER TEST
xdut vdd 0 enable vmid vcm pin_vco pin_sb pin_sbr pin_sspd pin_div pin_c2c pin_ref pin_fll pin_out bias
xw_vmid vmid 0 cparasitic c=20f
xw_vcm vcm 0 cparasitic c=20f

* LOADS
* Each pin sinks into a diode sized as the one that its block mirrors from.
vm_vco pin_vco diode_vco 0
xd_vco diode_vco diode_vco 0 0 sg13_lv_nmos w=10u l=1u ng=2 m=1
vm_sb pin_sb diode_sb 0
xd_sb diode_sb diode_sb 0 0 sg13_lv_nmos w=10u l=1u ng=10 m=1
vm_sbr pin_sbr diode_sbr 0
xd_sbr diode_sbr diode_sbr 0 0 sg13_lv_nmos w=10u l=1u ng=10 m=1
vm_sspd pin_sspd diode_sspd 0
xd_sspd diode_sspd diode_sspd 0 0 sg13_lv_nmos w=10u l=1u ng=10 m=1
vm_div pin_div diode_div 0
xd_div diode_div diode_div 0 0 sg13_lv_nmos w=3u l=0.3u ng=1 m=1
vm_c2c pin_c2c diode_c2c 0
xd_c2c diode_c2c diode_c2c 0 0 sg13_lv_nmos w=3u l=0.3u ng=1 m=1
vm_ref pin_ref diode_ref 0
xd_ref diode_ref diode_ref 0 0 sg13_lv_nmos w=3u l=0.3u ng=1 m=1
vm_fll pin_fll diode_fll 0
xd_fll diode_fll diode_fll 0 0 sg13_lv_nmos w=16u l=2u ng=4 m=1
vm_out pin_out diode_out 0
xd_out diode_out diode_out 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 m=1

.options method=trap
.csparam supply={vdd}

.control
set num_threads=1
set outputs = ( vco sb sbr sspd div c2c ref fll out )
tran 0.2n 2.02u 0 1n

* CURRENTS AND REFERENCES AT THE END
meas tran vmid_v find v(vmid) at=2u
meas tran vcm_v find v(vcm) at=2u
meas tran supply_current avg i(vdd) from=1.9u to=2u
let power_mw = -supply_current * supply * 1e3
echo "figure vmid = $&vmid_v"
echo "figure vcm = $&vcm_v"
echo "figure power_mw = $&power_mw"

* START-UP
* Each output's last rise through 90 % of its final current, counted from enable. A failed
* measure leaves -1 s, which the script rejects.
foreach name $outputs
  let crossing = -1
  meas tran final avg i(vm_$name) from=1.9u to=2u
  let threshold = 0.9 * final
  meas tran crossing when i(vm_$name)=$&threshold rise=last
  let from_enable = crossing - 20n
  echo "figure current_$name = $&final"
  echo "figure startup_$name = $&from_enable"
end
.endc

.end
