v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 220 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -200 280 0 0 {name=p4 lab=vmid}
C {ipin.sym} -200 340 0 0 {name=p5 lab=precharge}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=R w=1e-6 l=44.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l1 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 200 230 0 0 {name=l2 sig_type=std_logic lab=zero}
T {11.4 kOhm at typical, zero at 0.17 MHz with C1: 15 % above the first 9.94 kOhm for a faster tail after a phase step at typical, where the loop is slowest (see the design notes)} 270 130 0 0 0.2 0.2 {}
T {C2 is the 2 pF MIM at the varactors inside vco_core, with the varactors and the wire: 2.5 pF, pole near 5.8 MHz} 2300 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 200 0 0 {name=C1_1 w=51.6u l=51.6u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 620 170 0 0 {name=l3 sig_type=std_logic lab=zero}
C {lab_pin.sym} 620 230 0 0 {name=l4 sig_type=std_logic lab=vss}
T {4 pF unit, twenty make C1 = 80 pF} 690 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 200 0 0 {name=C1_2 w=51.6u l=51.6u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1040 170 0 0 {name=l5 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1040 230 0 0 {name=l6 sig_type=std_logic lab=vss}
T {C1 unit} 1110 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 200 0 0 {name=C1_3 w=51.6u l=51.6u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1460 170 0 0 {name=l7 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1460 230 0 0 {name=l8 sig_type=std_logic lab=vss}
T {C1 unit} 1530 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1880 200 0 0 {name=C1_4 w=51.6u l=51.6u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1880 170 0 0 {name=l9 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1880 230 0 0 {name=l10 sig_type=std_logic lab=vss}
T {C1 unit} 1950 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 200 0 0 {name=C1_5 w=51.6u l=51.6u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2300 170 0 0 {name=l11 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2300 230 0 0 {name=l12 sig_type=std_logic lab=vss}
T {C1 unit} 2370 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2720 200 0 0 {name=C1_6 w=51.6u l=51.6u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2720 170 0 0 {name=l13 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2720 230 0 0 {name=l14 sig_type=std_logic lab=vss}
T {C1 unit} 2790 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3140 200 0 0 {name=C1_7 w=51.6u l=51.6u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 3140 170 0 0 {name=l15 sig_type=std_logic lab=zero}
C {lab_pin.sym} 3140 230 0 0 {name=l16 sig_type=std_logic lab=vss}
T {C1 unit} 3210 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 520 0 0 {name=C1_8 w=51.6u l=51.6u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 200 490 0 0 {name=l17 sig_type=std_logic lab=zero}
C {lab_pin.sym} 200 550 0 0 {name=l18 sig_type=std_logic lab=vss}
T {C1 unit} 270 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 520 0 0 {name=C1_9 w=51.6u l=51.6u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 620 490 0 0 {name=l19 sig_type=std_logic lab=zero}
C {lab_pin.sym} 620 550 0 0 {name=l20 sig_type=std_logic lab=vss}
T {C1 unit} 690 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 520 0 0 {name=C1_10 w=51.6u l=51.6u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1040 490 0 0 {name=l21 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1040 550 0 0 {name=l22 sig_type=std_logic lab=vss}
T {C1 unit} 1110 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 520 0 0 {name=C1_11 w=51.6u l=51.6u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1460 490 0 0 {name=l23 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1460 550 0 0 {name=l24 sig_type=std_logic lab=vss}
T {C1 unit} 1530 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1880 520 0 0 {name=C1_12 w=51.6u l=51.6u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1880 490 0 0 {name=l25 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1880 550 0 0 {name=l26 sig_type=std_logic lab=vss}
T {C1 unit} 1950 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 520 0 0 {name=C1_13 w=51.6u l=51.6u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2300 490 0 0 {name=l27 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2300 550 0 0 {name=l28 sig_type=std_logic lab=vss}
T {C1 unit} 2370 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2720 520 0 0 {name=C1_14 w=51.6u l=51.6u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2720 490 0 0 {name=l29 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2720 550 0 0 {name=l30 sig_type=std_logic lab=vss}
T {C1 unit} 2790 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3140 520 0 0 {name=C1_15 w=51.6u l=51.6u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 3140 490 0 0 {name=l31 sig_type=std_logic lab=zero}
C {lab_pin.sym} 3140 550 0 0 {name=l32 sig_type=std_logic lab=vss}
T {C1 unit} 3210 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 840 0 0 {name=C1_16 w=51.6u l=51.6u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 200 810 0 0 {name=l33 sig_type=std_logic lab=zero}
C {lab_pin.sym} 200 870 0 0 {name=l34 sig_type=std_logic lab=vss}
T {C1 unit} 270 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 840 0 0 {name=C1_17 w=51.6u l=51.6u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 620 810 0 0 {name=l35 sig_type=std_logic lab=zero}
C {lab_pin.sym} 620 870 0 0 {name=l36 sig_type=std_logic lab=vss}
T {C1 unit} 690 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 840 0 0 {name=C1_18 w=51.6u l=51.6u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1040 810 0 0 {name=l37 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1040 870 0 0 {name=l38 sig_type=std_logic lab=vss}
T {C1 unit} 1110 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 840 0 0 {name=C1_19 w=51.6u l=51.6u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1460 810 0 0 {name=l39 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1460 870 0 0 {name=l40 sig_type=std_logic lab=vss}
T {C1 unit} 1530 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1880 840 0 0 {name=C1_20 w=51.6u l=51.6u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1880 810 0 0 {name=l41 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1880 870 0 0 {name=l42 sig_type=std_logic lab=vss}
T {C1 unit} 1950 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 840 0 0 {name=MPRP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 810 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2700 840 0 0 {name=l46 sig_type=std_logic lab=precharge}
C {lab_pin.sym} 2740 870 0 1 {name=l47 sig_type=std_logic lab=precharge_bar}
C {lab_pin.sym} 2740 840 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {local buffer for 40u of switch gate} 2790 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 840 0 0 {name=MPRN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 810 0 1 {name=l49 sig_type=std_logic lab=precharge_bar}
C {lab_pin.sym} 3120 840 0 0 {name=l50 sig_type=std_logic lab=precharge}
C {lab_pin.sym} 3160 870 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3160 840 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 1160 0 0 {name=MPDP w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 1130 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2700 1160 0 0 {name=l70 sig_type=std_logic lab=precharge_bar}
C {lab_pin.sym} 2740 1190 0 1 {name=l71 sig_type=std_logic lab=precharge_gate}
C {lab_pin.sym} 2740 1160 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 1160 0 0 {name=MPDN w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 1130 0 1 {name=l73 sig_type=std_logic lab=precharge_gate}
C {lab_pin.sym} 3120 1160 0 0 {name=l74 sig_type=std_logic lab=precharge_bar}
C {lab_pin.sym} 3160 1190 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3160 1160 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1160 0 0 {name=MTZN w=20u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1130 0 1 {name=l61 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1020 1160 0 0 {name=l62 sig_type=std_logic lab=precharge_gate}
C {lab_pin.sym} 1060 1190 0 1 {name=l63 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1060 1160 0 1 {name=l64 sig_type=std_logic lab=vss}
T {one NMOS switch on C1 alone, vctrl follows through R. A PMOS drain would leak 100 pA into its well at 105 C, and every switch on the filter adds gate and junction leakage} 1110 1090 0 0 0.2 0.2 {}
