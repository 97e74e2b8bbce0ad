v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 60 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 120 0 0 {name=p3 lab=up}
C {ipin.sym} -600 180 0 0 {name=p4 lab=dn}
C {ipin.sym} -600 240 0 0 {name=p5 lab=enable}
C {iopin.sym} -600 300 0 0 {name=p6 lab=vctrl}
C {ipin.sym} -600 360 0 0 {name=p7 lab=ibias}
T {Both switches sit at the drains of the current sources. The up path has a pass gate in place of an
inverter, so up and down pulses reach their switches with the same delay.} -600 -300 0 0 0.3 0.3 {}
T {BIAS} -200 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mbias l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {4 fingers of 4u, long for output resistance} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=Mmirror l=2u w=15.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=pbias}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vss}
T {fingers 4 % narrow for a higher drain voltage} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=Mpbias l=2u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=pbias}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vdd}
T {4 fingers of 12u, low overdrive} 980 50 0 0 0.2 0.2 {}
T {SOURCE, SINK AND SWITCHES} -200 320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 460 0 0 {name=Msource l=2u w=96u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -20 460 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 20 490 0 1 {name=l15 lab=source}
C {lab_pin.sym} 20 460 0 1 {name=l16 lab=vdd}
T {8 fingers, 100 uA at 0.3 V headroom} -60 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 460 0 0 {name=Mup l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 1 {name=l17 lab=source}
C {lab_pin.sym} 500 460 0 0 {name=l18 lab=up_b}
C {lab_pin.sym} 540 490 0 1 {name=l19 lab=vctrl}
C {lab_pin.sym} 540 460 0 1 {name=l20 lab=vdd}
T {drops 30 mV at 100 uA} 460 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 460 0 0 {name=Mdn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l21 lab=vctrl}
C {lab_pin.sym} 1020 460 0 0 {name=l22 lab=dn_on}
C {lab_pin.sym} 1060 490 0 1 {name=l23 lab=sink}
C {lab_pin.sym} 1060 460 0 1 {name=l24 lab=vss}
T {drops 30 mV at 100 uA} 980 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 460 0 0 {name=Msink l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 430 0 1 {name=l25 lab=sink}
C {lab_pin.sym} 1540 460 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 1580 490 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1580 460 0 1 {name=l28 lab=vss}
T {8 fingers, 100 uA at 0.3 V headroom} 1500 510 0 0 0.2 0.2 {}
T {ENABLE AND DRIVE} -200 780 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 920 0 0 {name=Mup_enablepa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 890 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -20 920 0 0 {name=l30 lab=up}
C {lab_pin.sym} 20 950 0 1 {name=l31 lab=up_on_b}
C {lab_pin.sym} 20 920 0 1 {name=l32 lab=vdd}
T {1u, light load on up_out} -60 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 920 0 0 {name=Mup_enablepb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 890 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 500 920 0 0 {name=l34 lab=enable}
C {lab_pin.sym} 540 950 0 1 {name=l35 lab=up_on_b}
C {lab_pin.sym} 540 920 0 1 {name=l36 lab=vdd}
T {1u, light load on up_out} 460 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 920 0 0 {name=Mup_enablena l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 890 0 1 {name=l37 lab=up_on_b}
C {lab_pin.sym} 1020 920 0 0 {name=l38 lab=up}
C {lab_pin.sym} 1060 950 0 1 {name=l39 lab=up_enable_mid}
C {lab_pin.sym} 1060 920 0 1 {name=l40 lab=vss}
T {1u, light load on up_out} 980 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 920 0 0 {name=Mup_enablenb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 890 0 1 {name=l41 lab=up_enable_mid}
C {lab_pin.sym} 1540 920 0 0 {name=l42 lab=enable}
C {lab_pin.sym} 1580 950 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1580 920 0 1 {name=l44 lab=vss}
T {1u, light load on up_out} 1500 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 920 0 0 {name=Mup_pass_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 890 0 1 {name=l45 lab=up_b}
C {lab_pin.sym} 2060 920 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 2100 950 0 1 {name=l47 lab=up_on_b}
C {lab_pin.sym} 2100 920 0 1 {name=l48 lab=vss}
T {same delay as the down inverter} 2020 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 920 0 0 {name=Mup_pass_p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 890 0 1 {name=l49 lab=up_on_b}
C {lab_pin.sym} 2580 920 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 2620 950 0 1 {name=l51 lab=up_b}
C {lab_pin.sym} 2620 920 0 1 {name=l52 lab=vdd}
T {same delay as the down inverter} 2540 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1180 0 0 {name=Mdn_enablepa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} -20 1180 0 0 {name=l54 lab=dn}
C {lab_pin.sym} 20 1210 0 1 {name=l55 lab=dn_on_b}
C {lab_pin.sym} 20 1180 0 1 {name=l56 lab=vdd}
T {1u, light load on dn_out} -60 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1180 0 0 {name=Mdn_enablepb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1150 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 500 1180 0 0 {name=l58 lab=enable}
C {lab_pin.sym} 540 1210 0 1 {name=l59 lab=dn_on_b}
C {lab_pin.sym} 540 1180 0 1 {name=l60 lab=vdd}
T {1u, light load on dn_out} 460 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1180 0 0 {name=Mdn_enablena l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1150 0 1 {name=l61 lab=dn_on_b}
C {lab_pin.sym} 1020 1180 0 0 {name=l62 lab=dn}
C {lab_pin.sym} 1060 1210 0 1 {name=l63 lab=dn_enable_mid}
C {lab_pin.sym} 1060 1180 0 1 {name=l64 lab=vss}
T {1u, light load on dn_out} 980 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1180 0 0 {name=Mdn_enablenb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1150 0 1 {name=l65 lab=dn_enable_mid}
C {lab_pin.sym} 1540 1180 0 0 {name=l66 lab=enable}
C {lab_pin.sym} 1580 1210 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1580 1180 0 1 {name=l68 lab=vss}
T {1u, light load on dn_out} 1500 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1180 0 0 {name=Mdn_drivep l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1150 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 2060 1180 0 0 {name=l70 lab=dn_on_b}
C {lab_pin.sym} 2100 1210 0 1 {name=l71 lab=dn_on}
C {lab_pin.sym} 2100 1180 0 1 {name=l72 lab=vdd}
T {drives the 4u switch} 2020 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1180 0 0 {name=Mdn_driven l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1150 0 1 {name=l73 lab=dn_on}
C {lab_pin.sym} 2580 1180 0 0 {name=l74 lab=dn_on_b}
C {lab_pin.sym} 2620 1210 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2620 1180 0 1 {name=l76 lab=vss}
T {drives the 4u switch} 2540 1230 0 0 0.2 0.2 {}
