v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 220 0 0 {name=p3 lab=in_p}
C {ipin.sym} -200 280 0 0 {name=p4 lab=in_n}
C {opin.sym} -200 340 0 0 {name=p5 lab=out_p}
C {opin.sym} -200 400 0 0 {name=p6 lab=out_n}
C {ipin.sym} -200 460 0 0 {name=p7 lab=sample_clock}
C {ipin.sym} -200 520 0 0 {name=p8 lab=vmid}
C {iopin.sym} -200 580 0 0 {name=p9 lab=ibias}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CINP w=6.5u l=6.5u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 200 170 0 0 {name=l1 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 200 230 0 0 {name=l2 sig_type=std_logic lab=gate_p}
T {63 fF puts 0.7 of the tank on the gate} 270 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 200 0 0 {name=CINN w=6.5u l=6.5u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 620 170 0 0 {name=l3 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 620 230 0 0 {name=l4 sig_type=std_logic lab=gate_n}
T {as CINP} 690 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 200 0 0 {name=RBP w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 170 0 0 {name=l5 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1040 230 0 0 {name=l6 sig_type=std_logic lab=gate_bias}
T {31 kOhm, corner near 0.1 GHz} 1110 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 200 0 0 {name=RBN w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 170 0 0 {name=l7 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1460 230 0 0 {name=l8 sig_type=std_logic lab=gate_bias}
T {as RBP} 1530 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1880 200 0 0 {name=RGT w=0.5e-6 l=90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 170 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 230 0 0 {name=l10 sig_type=std_logic lab=gate_bias}
T {with RGB, 0.75 vdd on the gates} 1950 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 200 0 0 {name=RGB w=0.5e-6 l=270e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 170 0 0 {name=l11 sig_type=std_logic lab=gate_bias}
C {lab_pin.sym} 2300 230 0 0 {name=l12 sig_type=std_logic lab=vss}
T {6 uA in the divider} 2370 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2720 200 0 0 {name=CGB w=20u l=20u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2720 170 0 0 {name=l13 sig_type=std_logic lab=gate_bias}
C {lab_pin.sym} 2720 230 0 0 {name=l14 sig_type=std_logic lab=vss}
T {0.6 pF against the second harmonic} 2790 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 200 0 0 {name=M1 w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 170 0 1 {name=l15 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 3120 200 0 0 {name=l16 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 3160 230 0 1 {name=l17 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 3160 200 0 1 {name=l18 sig_type=std_logic lab=vss}
T {first stage, steered fully by 0.25 V} 3210 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=M2 w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l19 sig_type=std_logic lab=pre_p}
C {lab_pin.sym} 180 520 0 0 {name=l20 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 220 550 0 1 {name=l21 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 220 520 0 1 {name=l22 sig_type=std_logic lab=vss}
T {as M1} 270 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 520 0 0 {name=MLP w=48u l=0.2u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 490 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 520 0 0 {name=l24 sig_type=std_logic lab=load_gate}
C {lab_pin.sym} 640 550 0 1 {name=l207 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 640 520 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {current-source load, so the edge ramps at tail over load (0.7 mA at 0.67 V of gate)} 690 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 520 0 0 {name=MLN w=48u l=0.2u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 520 0 0 {name=l26 sig_type=std_logic lab=load_gate}
C {lab_pin.sym} 1060 550 0 1 {name=l209 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1060 520 0 1 {name=l210 sig_type=std_logic lab=vdd}
T {as MLP} 1110 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 520 0 0 {name=MTD w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 490 0 1 {name=l27 sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 1440 520 0 0 {name=l28 sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 1480 550 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 520 0 1 {name=l30 sig_type=std_logic lab=vss}
T {unit of the tail mirror} 1530 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 520 0 0 {name=MT w=188u l=0.5u ng=47 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 490 0 1 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1860 520 0 0 {name=l32 sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 1900 550 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 520 0 1 {name=l34 sig_type=std_logic lab=vss}
T {47 units, 1.4 mA from 30 uA} 1950 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 520 0 0 {name=CTG w=10u l=10u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2300 490 0 0 {name=l35 sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 2300 550 0 0 {name=l36 sig_type=std_logic lab=vss}
T {0.15 pF quiets the tail gate} 2370 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 520 0 0 {name=MREF w=20u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 490 0 1 {name=l37 sig_type=std_logic lab=ref_source}
C {lab_pin.sym} 2700 520 0 0 {name=l38 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 2740 550 0 1 {name=l39 sig_type=std_logic lab=sc_node}
C {lab_pin.sym} 2740 520 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {30 uA, wide for headroom at slow} 2790 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3140 520 0 0 {name=RSR w=0.5e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3140 490 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3140 550 0 0 {name=l42 sig_type=std_logic lab=ref_source}
T {4 kOhm lowers the loop gain, aids matching} 3210 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 840 0 0 {name=MCOPY w=20u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 810 0 1 {name=l43 sig_type=std_logic lab=copy_source}
C {lab_pin.sym} 180 840 0 0 {name=l44 sig_type=std_logic lab=copy_gate}
C {lab_pin.sym} 220 870 0 1 {name=l45 sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 220 840 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {as MREF} 270 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 840 0 0 {name=RSC w=0.5e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 810 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 870 0 0 {name=l48 sig_type=std_logic lab=copy_source}
T {as RSR} 690 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 840 0 0 {name=CF w=36.5u l=36.5u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1040 810 0 0 {name=l49 sig_type=std_logic lab=sc_node}
C {lab_pin.sym} 1040 870 0 0 {name=l50 sig_type=std_logic lab=vss}
T {2 pF, ripple a tenth of vmid} 1110 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 840 0 0 {name=CSCA w=12.8u l=12.8u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1460 810 0 0 {name=l51 sig_type=std_logic lab=sc_a}
C {lab_pin.sym} 1460 870 0 0 {name=l52 sig_type=std_logic lab=vss}
T {0.25 pF, taken in turn with CSCB} 1530 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1880 840 0 0 {name=CSCB w=12.8u l=12.8u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1880 810 0 0 {name=l53 sig_type=std_logic lab=sc_b}
C {lab_pin.sym} 1880 870 0 0 {name=l54 sig_type=std_logic lab=vss}
T {as CSCA, 50 uS in all at 100 MHz} 1950 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 840 0 0 {name=MS1A w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 810 0 1 {name=l55 sig_type=std_logic lab=sc_a}
C {lab_pin.sym} 2280 840 0 0 {name=l56 sig_type=std_logic lab=phase1}
C {lab_pin.sym} 2320 870 0 1 {name=l57 sig_type=std_logic lab=sc_node}
C {lab_pin.sym} 2320 840 0 1 {name=l58 sig_type=std_logic lab=vss}
T {settles 0.25 pF well within a phase} 2370 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 840 0 0 {name=MS2A w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 810 0 1 {name=l59 sig_type=std_logic lab=sc_a}
C {lab_pin.sym} 2700 840 0 0 {name=l60 sig_type=std_logic lab=phase2}
C {lab_pin.sym} 2740 870 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 840 0 1 {name=l62 sig_type=std_logic lab=vss}
T {empties CSCA} 2790 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 840 0 0 {name=MS1B w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 810 0 1 {name=l63 sig_type=std_logic lab=sc_b}
C {lab_pin.sym} 3120 840 0 0 {name=l64 sig_type=std_logic lab=phase2}
C {lab_pin.sym} 3160 870 0 1 {name=l65 sig_type=std_logic lab=sc_node}
C {lab_pin.sym} 3160 840 0 1 {name=l66 sig_type=std_logic lab=vss}
T {as MS1A} 3210 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1160 0 0 {name=MS2B w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1130 0 1 {name=l67 sig_type=std_logic lab=sc_b}
C {lab_pin.sym} 180 1160 0 0 {name=l68 sig_type=std_logic lab=phase1}
C {lab_pin.sym} 220 1190 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1160 0 1 {name=l70 sig_type=std_logic lab=vss}
T {as MS2A} 270 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1160 0 0 {name=MBLEED w=0.3u l=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1130 0 1 {name=l71 sig_type=std_logic lab=sc_node}
C {lab_pin.sym} 600 1160 0 0 {name=l72 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 640 1190 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1160 0 1 {name=l74 sig_type=std_logic lab=vss}
T {0.5 uA keeps sc_node near vmid in the operating point} 690 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1160 0 0 {name=RZ w=0.5e-6 l=52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1130 0 0 {name=l75 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 1040 1190 0 0 {name=l76 sig_type=std_logic lab=comp}
T {27 kOhm, zero on the sc_node pole} 1110 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 1160 0 0 {name=CC w=31.6u l=31.6u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1460 1130 0 0 {name=l77 sig_type=std_logic lab=comp}
C {lab_pin.sym} 1460 1190 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {1.5 pF, loop near 10 MHz} 1530 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1880 1160 0 0 {name=RF w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 1130 0 0 {name=l79 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 1880 1190 0 0 {name=l80 sig_type=std_logic lab=copy_gate}
T {40 kOhm, with CG keeps ripple off the tail} 1950 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 1160 0 0 {name=CG w=18.2u l=18.2u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2300 1130 0 0 {name=l81 sig_type=std_logic lab=copy_gate}
C {lab_pin.sym} 2300 1190 0 0 {name=l82 sig_type=std_logic lab=vdd}
T {0.5 pF} 2370 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 1160 0 0 {name=MBD w=10u l=1u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 1130 0 1 {name=l83 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2700 1160 0 0 {name=l84 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2740 1190 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 1160 0 1 {name=l86 sig_type=std_logic lab=vss}
T {takes ibias, ten units} 2790 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 1160 0 0 {name=MOT1 w=4u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 1130 0 1 {name=l87 sig_type=std_logic lab=ota_source1}
C {lab_pin.sym} 3120 1160 0 0 {name=l88 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3160 1190 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3160 1160 0 1 {name=l90 sig_type=std_logic lab=vss}
T {four units, 20 uA for slew} 3210 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1480 0 0 {name=MOT2 w=4u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1450 0 1 {name=l91 sig_type=std_logic lab=ota_source2}
C {lab_pin.sym} 180 1480 0 0 {name=l92 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 1510 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1480 0 1 {name=l94 sig_type=std_logic lab=vss}
T {as MOT1} 270 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1480 0 0 {name=MO1 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1450 0 1 {name=l95 sig_type=std_logic lab=ota_mirror}
C {lab_pin.sym} 600 1480 0 0 {name=l96 sig_type=std_logic lab=sc_node}
C {lab_pin.sym} 640 1510 0 1 {name=l97 sig_type=std_logic lab=ota_source1}
C {lab_pin.sym} 640 1480 0 1 {name=l98 sig_type=std_logic lab=vss}
T {weak inversion at vmid} 690 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1480 0 0 {name=MO2 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1450 0 1 {name=l99 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 1020 1480 0 0 {name=l100 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1060 1510 0 1 {name=l101 sig_type=std_logic lab=ota_source2}
C {lab_pin.sym} 1060 1480 0 1 {name=l102 sig_type=std_logic lab=vss}
T {as MO1} 1110 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 1480 0 0 {name=ROD w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 1450 0 0 {name=l103 sig_type=std_logic lab=ota_source1}
C {lab_pin.sym} 1460 1510 0 0 {name=l104 sig_type=std_logic lab=ota_source2}
T {50 kOhm sets the OTA gm and range} 1530 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1480 0 0 {name=MO3 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1450 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 1480 0 0 {name=l106 sig_type=std_logic lab=ota_mirror}
C {lab_pin.sym} 1900 1510 0 1 {name=l107 sig_type=std_logic lab=ota_mirror}
C {lab_pin.sym} 1900 1480 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {mirror load} 1950 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1480 0 0 {name=MO4 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1450 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 1480 0 0 {name=l110 sig_type=std_logic lab=ota_mirror}
C {lab_pin.sym} 2320 1510 0 1 {name=l111 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 2320 1480 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {as MO3} 2370 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2720 1480 0 0 {name=CVM w=18.2u l=18.2u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2720 1450 0 0 {name=l113 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 2720 1510 0 0 {name=l114 sig_type=std_logic lab=vss}
T {0.5 pF quiets vmid} 2790 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 1480 0 0 {name=MD1P w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 1450 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3120 1480 0 0 {name=l116 sig_type=std_logic lab=sample_clock}
C {lab_pin.sym} 3160 1510 0 1 {name=l117 sig_type=std_logic lab=clock_d1}
C {lab_pin.sym} 3160 1480 0 1 {name=l118 sig_type=std_logic lab=vdd}
T {four gates set the gap} 3210 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=MD1N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=l119 sig_type=std_logic lab=clock_d1}
C {lab_pin.sym} 180 1800 0 0 {name=l120 sig_type=std_logic lab=sample_clock}
C {lab_pin.sym} 220 1830 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1800 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1800 0 0 {name=MD2P w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1770 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1800 0 0 {name=l124 sig_type=std_logic lab=clock_d1}
C {lab_pin.sym} 640 1830 0 1 {name=l125 sig_type=std_logic lab=clock_d2}
C {lab_pin.sym} 640 1800 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {delay} 690 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1800 0 0 {name=MD2N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 1 {name=l127 sig_type=std_logic lab=clock_d2}
C {lab_pin.sym} 1020 1800 0 0 {name=l128 sig_type=std_logic lab=clock_d1}
C {lab_pin.sym} 1060 1830 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1800 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1800 0 0 {name=MD3P w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1770 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 1800 0 0 {name=l132 sig_type=std_logic lab=clock_d2}
C {lab_pin.sym} 1480 1830 0 1 {name=l133 sig_type=std_logic lab=clock_d3}
C {lab_pin.sym} 1480 1800 0 1 {name=l134 sig_type=std_logic lab=vdd}
T {delay} 1530 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1800 0 0 {name=MD3N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1770 0 1 {name=l135 sig_type=std_logic lab=clock_d3}
C {lab_pin.sym} 1860 1800 0 0 {name=l136 sig_type=std_logic lab=clock_d2}
C {lab_pin.sym} 1900 1830 0 1 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 1800 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1800 0 0 {name=MD4P w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1770 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 1800 0 0 {name=l140 sig_type=std_logic lab=clock_d3}
C {lab_pin.sym} 2320 1830 0 1 {name=l141 sig_type=std_logic lab=clock_d4}
C {lab_pin.sym} 2320 1800 0 1 {name=l142 sig_type=std_logic lab=vdd}
T {delay} 2370 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 1800 0 0 {name=MD4N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 1770 0 1 {name=l143 sig_type=std_logic lab=clock_d4}
C {lab_pin.sym} 2700 1800 0 0 {name=l144 sig_type=std_logic lab=clock_d3}
C {lab_pin.sym} 2740 1830 0 1 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 1800 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 1800 0 0 {name=MA1PA w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 1770 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3120 1800 0 0 {name=l148 sig_type=std_logic lab=sample_clock}
C {lab_pin.sym} 3160 1830 0 1 {name=l149 sig_type=std_logic lab=phase1_bar}
C {lab_pin.sym} 3160 1800 0 1 {name=l150 sig_type=std_logic lab=vdd}
T {both high} 3210 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2120 0 0 {name=MA1PB w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2090 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 2120 0 0 {name=l152 sig_type=std_logic lab=clock_d4}
C {lab_pin.sym} 220 2150 0 1 {name=l153 sig_type=std_logic lab=phase1_bar}
C {lab_pin.sym} 220 2120 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2120 0 0 {name=MA1NA w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2090 0 1 {name=l155 sig_type=std_logic lab=phase1_bar}
C {lab_pin.sym} 600 2120 0 0 {name=l156 sig_type=std_logic lab=sample_clock}
C {lab_pin.sym} 640 2150 0 1 {name=l157 sig_type=std_logic lab=a1_mid}
C {lab_pin.sym} 640 2120 0 1 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2120 0 0 {name=MA1NB w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2090 0 1 {name=l159 sig_type=std_logic lab=a1_mid}
C {lab_pin.sym} 1020 2120 0 0 {name=l160 sig_type=std_logic lab=clock_d4}
C {lab_pin.sym} 1060 2150 0 1 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 2120 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2120 0 0 {name=MA2P w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2090 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 2120 0 0 {name=l164 sig_type=std_logic lab=phase1_bar}
C {lab_pin.sym} 1480 2150 0 1 {name=l165 sig_type=std_logic lab=phase1}
C {lab_pin.sym} 1480 2120 0 1 {name=l166 sig_type=std_logic lab=vdd}
T {phase1} 1530 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2120 0 0 {name=MA2N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 2090 0 1 {name=l167 sig_type=std_logic lab=phase1}
C {lab_pin.sym} 1860 2120 0 0 {name=l168 sig_type=std_logic lab=phase1_bar}
C {lab_pin.sym} 1900 2150 0 1 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 2120 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2120 0 0 {name=MO1PA w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 2090 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 2120 0 0 {name=l172 sig_type=std_logic lab=sample_clock}
C {lab_pin.sym} 2320 2150 0 1 {name=l173 sig_type=std_logic lab=o1_mid}
C {lab_pin.sym} 2320 2120 0 1 {name=l174 sig_type=std_logic lab=vdd}
T {both low, phase2} 2370 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 2120 0 0 {name=MO1PB w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 2090 0 1 {name=l175 sig_type=std_logic lab=o1_mid}
C {lab_pin.sym} 2700 2120 0 0 {name=l176 sig_type=std_logic lab=clock_d4}
C {lab_pin.sym} 2740 2150 0 1 {name=l177 sig_type=std_logic lab=phase2}
C {lab_pin.sym} 2740 2120 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 2120 0 0 {name=MO1NA w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 2090 0 1 {name=l179 sig_type=std_logic lab=phase2}
C {lab_pin.sym} 3120 2120 0 0 {name=l180 sig_type=std_logic lab=sample_clock}
C {lab_pin.sym} 3160 2150 0 1 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3160 2120 0 1 {name=l182 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2440 0 0 {name=MO1NB w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2410 0 1 {name=l183 sig_type=std_logic lab=phase2}
C {lab_pin.sym} 180 2440 0 0 {name=l184 sig_type=std_logic lab=clock_d4}
C {lab_pin.sym} 220 2470 0 1 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2440 0 1 {name=l186 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 620 2440 0 0 {name=RPP w=2e-6 l=7.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 2410 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 2470 0 0 {name=l188 sig_type=std_logic lab=pre_p}
T {1 kOhm, 0.65 V into the second pair} 690 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 2440 0 0 {name=RPN w=2e-6 l=7.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 2410 0 0 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 2470 0 0 {name=l190 sig_type=std_logic lab=pre_n}
T {as RPP} 1110 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 2440 0 0 {name=MT1 w=88u l=0.5u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2410 0 1 {name=l191 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 1440 2440 0 0 {name=l192 sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 1480 2470 0 1 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 2440 0 1 {name=l194 sig_type=std_logic lab=vss}
T {22 units, 0.66 mA} 1530 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2440 0 0 {name=M3 w=64u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 2410 0 1 {name=l195 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1860 2440 0 0 {name=l196 sig_type=std_logic lab=pre_p}
C {lab_pin.sym} 1900 2470 0 1 {name=l197 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1900 2440 0 1 {name=l198 sig_type=std_logic lab=vss}
T {wide, so the tail node sits above the mirror's triode (0.25 V at slow)} 1950 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2440 0 0 {name=M4 w=64u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 2410 0 1 {name=l199 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 2280 2440 0 0 {name=l200 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 2320 2470 0 1 {name=l201 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2320 2440 0 1 {name=l202 sig_type=std_logic lab=vss}
T {as M3} 2370 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2720 2440 0 0 {name=CLP w=5u l=5u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2720 2410 0 0 {name=l203 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 2720 2470 0 0 {name=l204 sig_type=std_logic lab=vss}
T {MIM load, slope is tail over load} 2790 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3140 2440 0 0 {name=CLN w=5u l=5u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 3140 2410 0 0 {name=l205 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 3140 2470 0 0 {name=l206 sig_type=std_logic lab=vss}
T {as CLP} 3210 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 2760 0 0 {name=RCP w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2730 0 0 {name=l211 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 200 2790 0 0 {name=l212 sig_type=std_logic lab=load_gate}
T {10 kOhm senses the common mode, 1.5 ns with the load keeps the ramp straight} 270 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 2760 0 0 {name=RCN w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 2730 0 0 {name=l213 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 620 2790 0 0 {name=l214 sig_type=std_logic lab=load_gate}
T {as RCP} 690 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2760 0 0 {name=MLS w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2730 0 1 {name=l215 sig_type=std_logic lab=load_gate}
C {lab_pin.sym} 1020 2760 0 0 {name=l216 sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 1060 2790 0 1 {name=l217 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 2760 0 1 {name=l218 sig_type=std_logic lab=vss}
T {one tail unit, 30 uA lifts the outputs 0.15 V above load_gate} 1110 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1460 2760 0 0 {name=Cw_load_gate C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1460 2730 0 0 {name=l219 sig_type=std_logic lab=load_gate}
C {lab_pin.sym} 1460 2790 0 0 {name=l220 sig_type=std_logic lab=vss}
T {wire across both loads} 1530 2690 0 0 0.2 0.2 {}
