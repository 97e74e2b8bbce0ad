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
C {opin.sym} -600 240 0 0 {name=p5 lab=up_out}
C {opin.sym} -600 300 0 0 {name=p6 lab=dn_out}
C {opin.sym} -600 360 0 0 {name=p7 lab=lol_up}
C {opin.sym} -600 420 0 0 {name=p8 lab=lol_dn}
C {opin.sym} -600 480 0 0 {name=p9 lab=act_up}
C {opin.sym} -600 540 0 0 {name=p10 lab=act_dn}
T {Each side is gated by the other's complement first, so the detector's reset pulse cancels at zero skew
and the RC delay with its squaring pair sets the dead zone. The loss-of-lock path has the same resistor
and a smaller capacitor, so lol_flop sets before the pump moves charge. The activity path has its own
copy of the gate and sets the hand-over's flop about 8 ps beyond the pump's edge, where the pump already
moves real charge. Every inner net of the delay paths carries its estimated wire load.} -600 -300 0 0 0.3 0.3 {}
T {UP SIDE, GATE} -200 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mup_cmp1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=dn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=up_cmp1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {complement delay, fanout one} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=Mup_cmp1n l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=up_cmp1}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=dn}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vss}
T {complement delay, fanout one} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=Mup_cmp2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=up_cmp1}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=up_cmp2}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vdd}
T {complement delay, fanout one} 980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=Mup_cmp2n l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 lab=up_cmp2}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=up_cmp1}
C {lab_pin.sym} 1580 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l16 lab=vss}
T {complement delay, fanout one} 1500 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=Mup_cmp3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 2060 0 0 0 {name=l18 lab=up_cmp2}
C {lab_pin.sym} 2100 30 0 1 {name=l19 lab=up_dn_b}
C {lab_pin.sym} 2100 0 0 1 {name=l20 lab=vdd}
T {complement delay, fanout one} 2020 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=Mup_cmp3n l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l21 lab=up_dn_b}
C {lab_pin.sym} 2580 0 0 0 {name=l22 lab=up_cmp2}
C {lab_pin.sym} 2620 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2620 0 0 1 {name=l24 lab=vss}
T {complement delay, fanout one} 2540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=Mup_andpa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=up}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=up_gate_b}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=vdd}
T {drives three inverters} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 260 0 0 {name=Mup_andpb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 500 260 0 0 {name=l30 lab=up_dn_b}
C {lab_pin.sym} 540 290 0 1 {name=l31 lab=up_gate_b}
C {lab_pin.sym} 540 260 0 1 {name=l32 lab=vdd}
T {drives three inverters} 460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=Mup_andna l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l33 lab=up_gate_b}
C {lab_pin.sym} 1020 260 0 0 {name=l34 lab=up}
C {lab_pin.sym} 1060 290 0 1 {name=l35 lab=up_and_mid}
C {lab_pin.sym} 1060 260 0 1 {name=l36 lab=vss}
T {drives three inverters} 980 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 260 0 0 {name=Mup_andnb l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 230 0 1 {name=l37 lab=up_and_mid}
C {lab_pin.sym} 1540 260 0 0 {name=l38 lab=up_dn_b}
C {lab_pin.sym} 1580 290 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1580 260 0 1 {name=l40 lab=vss}
T {drives three inverters} 1500 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 260 0 0 {name=Mup_drivep l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 230 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 2060 260 0 0 {name=l42 lab=up_gate_b}
C {lab_pin.sym} 2100 290 0 1 {name=l43 lab=up_gate}
C {lab_pin.sym} 2100 260 0 1 {name=l44 lab=vdd}
T {drives both AND gates} 2020 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 260 0 0 {name=Mup_driven l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 230 0 1 {name=l45 lab=up_gate}
C {lab_pin.sym} 2580 260 0 0 {name=l46 lab=up_gate_b}
C {lab_pin.sym} 2620 290 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2620 260 0 1 {name=l48 lab=vss}
T {drives both AND gates} 2540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=Mup_delay_drivep l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=up_gate_b}
C {lab_pin.sym} 20 550 0 1 {name=l51 lab=up_ramp}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=vdd}
T {keeps the RC loads off the gate} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 520 0 0 {name=Mup_delay_driven l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 490 0 1 {name=l53 lab=up_ramp}
C {lab_pin.sym} 500 520 0 0 {name=l54 lab=up_gate_b}
C {lab_pin.sym} 540 550 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 540 520 0 1 {name=l56 lab=vss}
T {keeps the RC loads off the gate} 460 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 520 0 0 {name=Mup_act_drivep l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1020 520 0 0 {name=l58 lab=up_gate_b}
C {lab_pin.sym} 1060 550 0 1 {name=l59 lab=up_act_gate}
C {lab_pin.sym} 1060 520 0 1 {name=l60 lab=vdd}
T {copy of the gate, activity path} 980 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 520 0 0 {name=Mup_act_driven l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 490 0 1 {name=l61 lab=up_act_gate}
C {lab_pin.sym} 1540 520 0 0 {name=l62 lab=up_gate_b}
C {lab_pin.sym} 1580 550 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1580 520 0 1 {name=l64 lab=vss}
T {copy of the gate, activity path} 1500 570 0 0 0.2 0.2 {}
T {UP SIDE, MAIN DELAY-AND-AND} -200 640 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=Rup_main w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 1 {name=l65 lab=up_ramp}
C {lab_pin.sym} 0 810 0 1 {name=l66 lab=up_delay}
T {10 kOhm, sets the dead zone with C} -60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 780 0 0 {name=Cup_main model=cap_cmim w=1.72u l=1.72u m=1 spiceprefix=X}
C {lab_pin.sym} 520 750 0 1 {name=l67 lab=up_delay}
C {lab_pin.sym} 520 810 0 1 {name=l68 lab=vss}
T {4.4 fF, dead zone about 80 ps} 460 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 780 0 0 {name=Mup_main_square1p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 750 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1020 780 0 0 {name=l70 lab=up_delay}
C {lab_pin.sym} 1060 810 0 1 {name=l71 lab=up_main_square_b}
C {lab_pin.sym} 1060 780 0 1 {name=l72 lab=vdd}
T {weak, only the rising ramp counts} 980 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 780 0 0 {name=Mup_main_square1n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 750 0 1 {name=l73 lab=up_main_square_b}
C {lab_pin.sym} 1540 780 0 0 {name=l74 lab=up_delay}
C {lab_pin.sym} 1580 810 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1580 780 0 1 {name=l76 lab=vss}
T {low trip, early on the ramp} 1500 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 780 0 0 {name=Mup_main_square2p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 750 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2060 780 0 0 {name=l78 lab=up_main_square_b}
C {lab_pin.sym} 2100 810 0 1 {name=l79 lab=up_main_square}
C {lab_pin.sym} 2100 780 0 1 {name=l80 lab=vdd}
T {fast rising edge} 2020 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 780 0 0 {name=Mup_main_square2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 750 0 1 {name=l81 lab=up_main_square}
C {lab_pin.sym} 2580 780 0 0 {name=l82 lab=up_main_square_b}
C {lab_pin.sym} 2620 810 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2620 780 0 1 {name=l84 lab=vss}
T {weak, only one edge counts} 2540 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=Mup_main_passpa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} -20 1040 0 0 {name=l86 lab=up_gate}
C {lab_pin.sym} 20 1070 0 1 {name=l87 lab=up_out_b}
C {lab_pin.sym} 20 1040 0 1 {name=l88 lab=vdd}
T {the AND, drives the buffer} -60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1040 0 0 {name=Mup_main_passpb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1010 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 500 1040 0 0 {name=l90 lab=up_main_square}
C {lab_pin.sym} 540 1070 0 1 {name=l91 lab=up_out_b}
C {lab_pin.sym} 540 1040 0 1 {name=l92 lab=vdd}
T {the AND, drives the buffer} 460 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1040 0 0 {name=Mup_main_passna l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1010 0 1 {name=l93 lab=up_out_b}
C {lab_pin.sym} 1020 1040 0 0 {name=l94 lab=up_gate}
C {lab_pin.sym} 1060 1070 0 1 {name=l95 lab=up_main_pass_mid}
C {lab_pin.sym} 1060 1040 0 1 {name=l96 lab=vss}
T {the AND, drives the buffer} 980 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1040 0 0 {name=Mup_main_passnb l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1010 0 1 {name=l97 lab=up_main_pass_mid}
C {lab_pin.sym} 1540 1040 0 0 {name=l98 lab=up_main_square}
C {lab_pin.sym} 1580 1070 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1580 1040 0 1 {name=l100 lab=vss}
T {the AND, drives the buffer} 1500 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1040 0 0 {name=Mup_main_bufferp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1010 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 2060 1040 0 0 {name=l102 lab=up_out_b}
C {lab_pin.sym} 2100 1070 0 1 {name=l103 lab=up_out}
C {lab_pin.sym} 2100 1040 0 1 {name=l104 lab=vdd}
T {drives the pump input and wire} 2020 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1040 0 0 {name=Mup_main_buffern l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1010 0 1 {name=l105 lab=up_out}
C {lab_pin.sym} 2580 1040 0 0 {name=l106 lab=up_out_b}
C {lab_pin.sym} 2620 1070 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2620 1040 0 1 {name=l108 lab=vss}
T {drives the pump input and wire} 2540 1090 0 0 0.2 0.2 {}
T {UP SIDE, LOSS-OF-LOCK DELAY-AND-AND} -200 1160 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=Rup_lol w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1270 0 1 {name=l109 lab=up_ramp}
C {lab_pin.sym} 0 1330 0 1 {name=l110 lab=up_delay_lol}
T {same resistor as the main path} -60 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1300 0 0 {name=Cup_lol model=cap_cmim w=1.67u l=1.67u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1270 0 1 {name=l111 lab=up_delay_lol}
C {lab_pin.sym} 520 1330 0 1 {name=l112 lab=vss}
T {4.2 fF, 12 ps before the pump edge} 460 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1300 0 0 {name=Mup_lol_square1p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1270 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1020 1300 0 0 {name=l114 lab=up_delay_lol}
C {lab_pin.sym} 1060 1330 0 1 {name=l115 lab=up_lol_square_b}
C {lab_pin.sym} 1060 1300 0 1 {name=l116 lab=vdd}
T {weak, only the rising ramp counts} 980 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1300 0 0 {name=Mup_lol_square1n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1270 0 1 {name=l117 lab=up_lol_square_b}
C {lab_pin.sym} 1540 1300 0 0 {name=l118 lab=up_delay_lol}
C {lab_pin.sym} 1580 1330 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1580 1300 0 1 {name=l120 lab=vss}
T {low trip, early on the ramp} 1500 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1300 0 0 {name=Mup_lol_square2p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1270 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 2060 1300 0 0 {name=l122 lab=up_lol_square_b}
C {lab_pin.sym} 2100 1330 0 1 {name=l123 lab=up_lol_square}
C {lab_pin.sym} 2100 1300 0 1 {name=l124 lab=vdd}
T {fast rising edge} 2020 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1300 0 0 {name=Mup_lol_square2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1270 0 1 {name=l125 lab=up_lol_square}
C {lab_pin.sym} 2580 1300 0 0 {name=l126 lab=up_lol_square_b}
C {lab_pin.sym} 2620 1330 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2620 1300 0 1 {name=l128 lab=vss}
T {weak, only one edge counts} 2540 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=Mup_lol_passpa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} -20 1560 0 0 {name=l130 lab=up_gate}
C {lab_pin.sym} 20 1590 0 1 {name=l131 lab=up_lol_b}
C {lab_pin.sym} 20 1560 0 1 {name=l132 lab=vdd}
T {light load on the gate} -60 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1560 0 0 {name=Mup_lol_passpb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1530 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 500 1560 0 0 {name=l134 lab=up_lol_square}
C {lab_pin.sym} 540 1590 0 1 {name=l135 lab=up_lol_b}
C {lab_pin.sym} 540 1560 0 1 {name=l136 lab=vdd}
T {light load on the gate} 460 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1560 0 0 {name=Mup_lol_passna l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1530 0 1 {name=l137 lab=up_lol_b}
C {lab_pin.sym} 1020 1560 0 0 {name=l138 lab=up_gate}
C {lab_pin.sym} 1060 1590 0 1 {name=l139 lab=up_lol_pass_mid}
C {lab_pin.sym} 1060 1560 0 1 {name=l140 lab=vss}
T {light load on the gate} 980 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1560 0 0 {name=Mup_lol_passnb l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1530 0 1 {name=l141 lab=up_lol_pass_mid}
C {lab_pin.sym} 1540 1560 0 0 {name=l142 lab=up_lol_square}
C {lab_pin.sym} 1580 1590 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1580 1560 0 1 {name=l144 lab=vss}
T {light load on the gate} 1500 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1560 0 0 {name=Mup_lol_bufferp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1530 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 2060 1560 0 0 {name=l146 lab=up_lol_b}
C {lab_pin.sym} 2100 1590 0 1 {name=l147 lab=lol_up}
C {lab_pin.sym} 2100 1560 0 1 {name=l148 lab=vdd}
T {drives lol_flop and wire} 2020 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1560 0 0 {name=Mup_lol_buffern l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1530 0 1 {name=l149 lab=lol_up}
C {lab_pin.sym} 2580 1560 0 0 {name=l150 lab=up_lol_b}
C {lab_pin.sym} 2620 1590 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2620 1560 0 1 {name=l152 lab=vss}
T {drives lol_flop and wire} 2540 1610 0 0 0.2 0.2 {}
T {UP SIDE, ACTIVITY DELAY-AND-AND} -200 1680 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 1820 0 0 {name=Rup_act w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1790 0 1 {name=l153 lab=up_act_gate}
C {lab_pin.sym} 0 1850 0 1 {name=l154 lab=up_delay_act}
T {same resistor as the main path} -60 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1820 0 0 {name=Cup_act model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1790 0 1 {name=l155 lab=up_delay_act}
C {lab_pin.sym} 520 1850 0 1 {name=l156 lab=vss}
T {5.9 fF, 8 ps past the pump edge} 460 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1820 0 0 {name=Mup_act_square1p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1790 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1020 1820 0 0 {name=l158 lab=up_delay_act}
C {lab_pin.sym} 1060 1850 0 1 {name=l159 lab=up_act_square_b}
C {lab_pin.sym} 1060 1820 0 1 {name=l160 lab=vdd}
T {weak, only the rising ramp counts} 980 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1820 0 0 {name=Mup_act_square1n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1790 0 1 {name=l161 lab=up_act_square_b}
C {lab_pin.sym} 1540 1820 0 0 {name=l162 lab=up_delay_act}
C {lab_pin.sym} 1580 1850 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1580 1820 0 1 {name=l164 lab=vss}
T {low trip, early on the ramp} 1500 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1820 0 0 {name=Mup_act_square2p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1790 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 2060 1820 0 0 {name=l166 lab=up_act_square_b}
C {lab_pin.sym} 2100 1850 0 1 {name=l167 lab=up_act_square}
C {lab_pin.sym} 2100 1820 0 1 {name=l168 lab=vdd}
T {as the main path} 2020 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1820 0 0 {name=Mup_act_square2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1790 0 1 {name=l169 lab=up_act_square}
C {lab_pin.sym} 2580 1820 0 0 {name=l170 lab=up_act_square_b}
C {lab_pin.sym} 2620 1850 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2620 1820 0 1 {name=l172 lab=vss}
T {as the main path} 2540 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=Mup_act_passpa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} -20 2080 0 0 {name=l174 lab=up_act_gate}
C {lab_pin.sym} 20 2110 0 1 {name=l175 lab=up_act_b}
C {lab_pin.sym} 20 2080 0 1 {name=l176 lab=vdd}
T {as the main AND, so both edges move together} -60 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2080 0 0 {name=Mup_act_passpb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2050 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 500 2080 0 0 {name=l178 lab=up_act_square}
C {lab_pin.sym} 540 2110 0 1 {name=l179 lab=up_act_b}
C {lab_pin.sym} 540 2080 0 1 {name=l180 lab=vdd}
T {as the main AND, so both edges move together} 460 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2080 0 0 {name=Mup_act_passna l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2050 0 1 {name=l181 lab=up_act_b}
C {lab_pin.sym} 1020 2080 0 0 {name=l182 lab=up_act_gate}
C {lab_pin.sym} 1060 2110 0 1 {name=l183 lab=up_act_pass_mid}
C {lab_pin.sym} 1060 2080 0 1 {name=l184 lab=vss}
T {as the main AND, so both edges move together} 980 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2080 0 0 {name=Mup_act_passnb l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2050 0 1 {name=l185 lab=up_act_pass_mid}
C {lab_pin.sym} 1540 2080 0 0 {name=l186 lab=up_act_square}
C {lab_pin.sym} 1580 2110 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1580 2080 0 1 {name=l188 lab=vss}
T {as the main AND, so both edges move together} 1500 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 2080 0 0 {name=Mup_act_bufferp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 2050 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 2060 2080 0 0 {name=l190 lab=up_act_b}
C {lab_pin.sym} 2100 2110 0 1 {name=l191 lab=act_up}
C {lab_pin.sym} 2100 2080 0 1 {name=l192 lab=vdd}
T {as the main buffer} 2020 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2080 0 0 {name=Mup_act_buffern l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 2050 0 1 {name=l193 lab=act_up}
C {lab_pin.sym} 2580 2080 0 0 {name=l194 lab=up_act_b}
C {lab_pin.sym} 2620 2110 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 2620 2080 0 1 {name=l196 lab=vss}
T {as the main buffer} 2540 2130 0 0 0.2 0.2 {}
T {UP SIDE, WIRE LOADS} -200 2200 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 2340 0 0 {name=Cw_up_cmp1 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 2310 0 1 {name=l197 lab=up_cmp1}
C {lab_pin.sym} 0 2370 0 1 {name=l198 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 2340 0 0 {name=Cw_up_cmp2 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 520 2310 0 1 {name=l199 lab=up_cmp2}
C {lab_pin.sym} 520 2370 0 1 {name=l200 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 2340 0 0 {name=Cw_up_dn_b C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1040 2310 0 1 {name=l201 lab=up_dn_b}
C {lab_pin.sym} 1040 2370 0 1 {name=l202 lab=vss}
T {estimated} 980 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 2340 0 0 {name=Cw_up_gate_b C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1560 2310 0 1 {name=l203 lab=up_gate_b}
C {lab_pin.sym} 1560 2370 0 1 {name=l204 lab=vss}
T {estimated} 1500 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2080 2340 0 0 {name=Cw_up_gate C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2080 2310 0 1 {name=l205 lab=up_gate}
C {lab_pin.sym} 2080 2370 0 1 {name=l206 lab=vss}
T {estimated} 2020 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 2340 0 0 {name=Cw_up_ramp C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2600 2310 0 1 {name=l207 lab=up_ramp}
C {lab_pin.sym} 2600 2370 0 1 {name=l208 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2600 0 0 {name=Cw_up_act_gate C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 2570 0 1 {name=l209 lab=up_act_gate}
C {lab_pin.sym} 0 2630 0 1 {name=l210 lab=vss}
T {estimated} -60 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 2600 0 0 {name=Cw_up_delay C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 520 2570 0 1 {name=l211 lab=up_delay}
C {lab_pin.sym} 520 2630 0 1 {name=l212 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 2600 0 0 {name=Cw_up_main_square_b C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1040 2570 0 1 {name=l213 lab=up_main_square_b}
C {lab_pin.sym} 1040 2630 0 1 {name=l214 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 2600 0 0 {name=Cw_up_main_square C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1560 2570 0 1 {name=l215 lab=up_main_square}
C {lab_pin.sym} 1560 2630 0 1 {name=l216 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2080 2600 0 0 {name=Cw_up_out_b C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2080 2570 0 1 {name=l217 lab=up_out_b}
C {lab_pin.sym} 2080 2630 0 1 {name=l218 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 2600 0 0 {name=Cw_up_delay_lol C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2600 2570 0 1 {name=l219 lab=up_delay_lol}
C {lab_pin.sym} 2600 2630 0 1 {name=l220 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2860 0 0 {name=Cw_up_lol_square_b C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 2830 0 1 {name=l221 lab=up_lol_square_b}
C {lab_pin.sym} 0 2890 0 1 {name=l222 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 2860 0 0 {name=Cw_up_lol_square C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 520 2830 0 1 {name=l223 lab=up_lol_square}
C {lab_pin.sym} 520 2890 0 1 {name=l224 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 2860 0 0 {name=Cw_up_lol_b C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1040 2830 0 1 {name=l225 lab=up_lol_b}
C {lab_pin.sym} 1040 2890 0 1 {name=l226 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 2860 0 0 {name=Cw_up_delay_act C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1560 2830 0 1 {name=l227 lab=up_delay_act}
C {lab_pin.sym} 1560 2890 0 1 {name=l228 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2080 2860 0 0 {name=Cw_up_act_square_b C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2080 2830 0 1 {name=l229 lab=up_act_square_b}
C {lab_pin.sym} 2080 2890 0 1 {name=l230 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 2860 0 0 {name=Cw_up_act_square C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2600 2830 0 1 {name=l231 lab=up_act_square}
C {lab_pin.sym} 2600 2890 0 1 {name=l232 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 3120 0 0 {name=Cw_up_act_b C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 3090 0 1 {name=l233 lab=up_act_b}
C {lab_pin.sym} 0 3150 0 1 {name=l234 lab=vss}
T {DN SIDE, GATE} -200 3240 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3380 0 0 {name=Mdn_cmp1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3350 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} -20 3380 0 0 {name=l236 lab=up}
C {lab_pin.sym} 20 3410 0 1 {name=l237 lab=dn_cmp1}
C {lab_pin.sym} 20 3380 0 1 {name=l238 lab=vdd}
T {complement delay, fanout one} -60 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3380 0 0 {name=Mdn_cmp1n l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3350 0 1 {name=l239 lab=dn_cmp1}
C {lab_pin.sym} 500 3380 0 0 {name=l240 lab=up}
C {lab_pin.sym} 540 3410 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 540 3380 0 1 {name=l242 lab=vss}
T {complement delay, fanout one} 460 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3380 0 0 {name=Mdn_cmp2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3350 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 1020 3380 0 0 {name=l244 lab=dn_cmp1}
C {lab_pin.sym} 1060 3410 0 1 {name=l245 lab=dn_cmp2}
C {lab_pin.sym} 1060 3380 0 1 {name=l246 lab=vdd}
T {complement delay, fanout one} 980 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3380 0 0 {name=Mdn_cmp2n l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3350 0 1 {name=l247 lab=dn_cmp2}
C {lab_pin.sym} 1540 3380 0 0 {name=l248 lab=dn_cmp1}
C {lab_pin.sym} 1580 3410 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 1580 3380 0 1 {name=l250 lab=vss}
T {complement delay, fanout one} 1500 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 3380 0 0 {name=Mdn_cmp3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 3350 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 2060 3380 0 0 {name=l252 lab=dn_cmp2}
C {lab_pin.sym} 2100 3410 0 1 {name=l253 lab=dn_up_b}
C {lab_pin.sym} 2100 3380 0 1 {name=l254 lab=vdd}
T {complement delay, fanout one} 2020 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 3380 0 0 {name=Mdn_cmp3n l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 3350 0 1 {name=l255 lab=dn_up_b}
C {lab_pin.sym} 2580 3380 0 0 {name=l256 lab=dn_cmp2}
C {lab_pin.sym} 2620 3410 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 2620 3380 0 1 {name=l258 lab=vss}
T {complement delay, fanout one} 2540 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3640 0 0 {name=Mdn_andpa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3610 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} -20 3640 0 0 {name=l260 lab=dn}
C {lab_pin.sym} 20 3670 0 1 {name=l261 lab=dn_gate_b}
C {lab_pin.sym} 20 3640 0 1 {name=l262 lab=vdd}
T {drives three inverters} -60 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3640 0 0 {name=Mdn_andpb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3610 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 500 3640 0 0 {name=l264 lab=dn_up_b}
C {lab_pin.sym} 540 3670 0 1 {name=l265 lab=dn_gate_b}
C {lab_pin.sym} 540 3640 0 1 {name=l266 lab=vdd}
T {drives three inverters} 460 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3640 0 0 {name=Mdn_andna l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3610 0 1 {name=l267 lab=dn_gate_b}
C {lab_pin.sym} 1020 3640 0 0 {name=l268 lab=dn}
C {lab_pin.sym} 1060 3670 0 1 {name=l269 lab=dn_and_mid}
C {lab_pin.sym} 1060 3640 0 1 {name=l270 lab=vss}
T {drives three inverters} 980 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3640 0 0 {name=Mdn_andnb l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3610 0 1 {name=l271 lab=dn_and_mid}
C {lab_pin.sym} 1540 3640 0 0 {name=l272 lab=dn_up_b}
C {lab_pin.sym} 1580 3670 0 1 {name=l273 lab=vss}
C {lab_pin.sym} 1580 3640 0 1 {name=l274 lab=vss}
T {drives three inverters} 1500 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 3640 0 0 {name=Mdn_drivep l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 3610 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 2060 3640 0 0 {name=l276 lab=dn_gate_b}
C {lab_pin.sym} 2100 3670 0 1 {name=l277 lab=dn_gate}
C {lab_pin.sym} 2100 3640 0 1 {name=l278 lab=vdd}
T {drives both AND gates} 2020 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 3640 0 0 {name=Mdn_driven l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 3610 0 1 {name=l279 lab=dn_gate}
C {lab_pin.sym} 2580 3640 0 0 {name=l280 lab=dn_gate_b}
C {lab_pin.sym} 2620 3670 0 1 {name=l281 lab=vss}
C {lab_pin.sym} 2620 3640 0 1 {name=l282 lab=vss}
T {drives both AND gates} 2540 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3900 0 0 {name=Mdn_delay_drivep l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} -20 3900 0 0 {name=l284 lab=dn_gate_b}
C {lab_pin.sym} 20 3930 0 1 {name=l285 lab=dn_ramp}
C {lab_pin.sym} 20 3900 0 1 {name=l286 lab=vdd}
T {keeps the RC loads off the gate} -60 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3900 0 0 {name=Mdn_delay_driven l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3870 0 1 {name=l287 lab=dn_ramp}
C {lab_pin.sym} 500 3900 0 0 {name=l288 lab=dn_gate_b}
C {lab_pin.sym} 540 3930 0 1 {name=l289 lab=vss}
C {lab_pin.sym} 540 3900 0 1 {name=l290 lab=vss}
T {keeps the RC loads off the gate} 460 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3900 0 0 {name=Mdn_act_drivep l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3870 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 1020 3900 0 0 {name=l292 lab=dn_gate_b}
C {lab_pin.sym} 1060 3930 0 1 {name=l293 lab=dn_act_gate}
C {lab_pin.sym} 1060 3900 0 1 {name=l294 lab=vdd}
T {copy of the gate, activity path} 980 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3900 0 0 {name=Mdn_act_driven l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3870 0 1 {name=l295 lab=dn_act_gate}
C {lab_pin.sym} 1540 3900 0 0 {name=l296 lab=dn_gate_b}
C {lab_pin.sym} 1580 3930 0 1 {name=l297 lab=vss}
C {lab_pin.sym} 1580 3900 0 1 {name=l298 lab=vss}
T {copy of the gate, activity path} 1500 3950 0 0 0.2 0.2 {}
T {DN SIDE, MAIN DELAY-AND-AND} -200 4020 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 4160 0 0 {name=Rdn_main w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4130 0 1 {name=l299 lab=dn_ramp}
C {lab_pin.sym} 0 4190 0 1 {name=l300 lab=dn_delay}
T {10 kOhm, sets the dead zone with C} -60 4210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 4160 0 0 {name=Cdn_main model=cap_cmim w=1.72u l=1.72u m=1 spiceprefix=X}
C {lab_pin.sym} 520 4130 0 1 {name=l301 lab=dn_delay}
C {lab_pin.sym} 520 4190 0 1 {name=l302 lab=vss}
T {4.4 fF, dead zone about 80 ps} 460 4210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 4160 0 0 {name=Mdn_main_square1p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 4130 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 1020 4160 0 0 {name=l304 lab=dn_delay}
C {lab_pin.sym} 1060 4190 0 1 {name=l305 lab=dn_main_square_b}
C {lab_pin.sym} 1060 4160 0 1 {name=l306 lab=vdd}
T {weak, only the rising ramp counts} 980 4210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 4160 0 0 {name=Mdn_main_square1n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 4130 0 1 {name=l307 lab=dn_main_square_b}
C {lab_pin.sym} 1540 4160 0 0 {name=l308 lab=dn_delay}
C {lab_pin.sym} 1580 4190 0 1 {name=l309 lab=vss}
C {lab_pin.sym} 1580 4160 0 1 {name=l310 lab=vss}
T {low trip, early on the ramp} 1500 4210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 4160 0 0 {name=Mdn_main_square2p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 4130 0 1 {name=l311 lab=vdd}
C {lab_pin.sym} 2060 4160 0 0 {name=l312 lab=dn_main_square_b}
C {lab_pin.sym} 2100 4190 0 1 {name=l313 lab=dn_main_square}
C {lab_pin.sym} 2100 4160 0 1 {name=l314 lab=vdd}
T {fast rising edge} 2020 4210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 4160 0 0 {name=Mdn_main_square2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 4130 0 1 {name=l315 lab=dn_main_square}
C {lab_pin.sym} 2580 4160 0 0 {name=l316 lab=dn_main_square_b}
C {lab_pin.sym} 2620 4190 0 1 {name=l317 lab=vss}
C {lab_pin.sym} 2620 4160 0 1 {name=l318 lab=vss}
T {weak, only one edge counts} 2540 4210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4420 0 0 {name=Mdn_main_passpa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4390 0 1 {name=l319 lab=vdd}
C {lab_pin.sym} -20 4420 0 0 {name=l320 lab=dn_gate}
C {lab_pin.sym} 20 4450 0 1 {name=l321 lab=dn_out_b}
C {lab_pin.sym} 20 4420 0 1 {name=l322 lab=vdd}
T {the AND, drives the buffer} -60 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 4420 0 0 {name=Mdn_main_passpb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 4390 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 500 4420 0 0 {name=l324 lab=dn_main_square}
C {lab_pin.sym} 540 4450 0 1 {name=l325 lab=dn_out_b}
C {lab_pin.sym} 540 4420 0 1 {name=l326 lab=vdd}
T {the AND, drives the buffer} 460 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 4420 0 0 {name=Mdn_main_passna l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 4390 0 1 {name=l327 lab=dn_out_b}
C {lab_pin.sym} 1020 4420 0 0 {name=l328 lab=dn_gate}
C {lab_pin.sym} 1060 4450 0 1 {name=l329 lab=dn_main_pass_mid}
C {lab_pin.sym} 1060 4420 0 1 {name=l330 lab=vss}
T {the AND, drives the buffer} 980 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 4420 0 0 {name=Mdn_main_passnb l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 4390 0 1 {name=l331 lab=dn_main_pass_mid}
C {lab_pin.sym} 1540 4420 0 0 {name=l332 lab=dn_main_square}
C {lab_pin.sym} 1580 4450 0 1 {name=l333 lab=vss}
C {lab_pin.sym} 1580 4420 0 1 {name=l334 lab=vss}
T {the AND, drives the buffer} 1500 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 4420 0 0 {name=Mdn_main_bufferp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 4390 0 1 {name=l335 lab=vdd}
C {lab_pin.sym} 2060 4420 0 0 {name=l336 lab=dn_out_b}
C {lab_pin.sym} 2100 4450 0 1 {name=l337 lab=dn_out}
C {lab_pin.sym} 2100 4420 0 1 {name=l338 lab=vdd}
T {drives the pump input and wire} 2020 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 4420 0 0 {name=Mdn_main_buffern l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 4390 0 1 {name=l339 lab=dn_out}
C {lab_pin.sym} 2580 4420 0 0 {name=l340 lab=dn_out_b}
C {lab_pin.sym} 2620 4450 0 1 {name=l341 lab=vss}
C {lab_pin.sym} 2620 4420 0 1 {name=l342 lab=vss}
T {drives the pump input and wire} 2540 4470 0 0 0.2 0.2 {}
T {DN SIDE, LOSS-OF-LOCK DELAY-AND-AND} -200 4540 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 4680 0 0 {name=Rdn_lol w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4650 0 1 {name=l343 lab=dn_ramp}
C {lab_pin.sym} 0 4710 0 1 {name=l344 lab=dn_delay_lol}
T {same resistor as the main path} -60 4730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 4680 0 0 {name=Cdn_lol model=cap_cmim w=1.67u l=1.67u m=1 spiceprefix=X}
C {lab_pin.sym} 520 4650 0 1 {name=l345 lab=dn_delay_lol}
C {lab_pin.sym} 520 4710 0 1 {name=l346 lab=vss}
T {4.2 fF, 12 ps before the pump edge} 460 4730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 4680 0 0 {name=Mdn_lol_square1p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 4650 0 1 {name=l347 lab=vdd}
C {lab_pin.sym} 1020 4680 0 0 {name=l348 lab=dn_delay_lol}
C {lab_pin.sym} 1060 4710 0 1 {name=l349 lab=dn_lol_square_b}
C {lab_pin.sym} 1060 4680 0 1 {name=l350 lab=vdd}
T {weak, only the rising ramp counts} 980 4730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 4680 0 0 {name=Mdn_lol_square1n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 4650 0 1 {name=l351 lab=dn_lol_square_b}
C {lab_pin.sym} 1540 4680 0 0 {name=l352 lab=dn_delay_lol}
C {lab_pin.sym} 1580 4710 0 1 {name=l353 lab=vss}
C {lab_pin.sym} 1580 4680 0 1 {name=l354 lab=vss}
T {low trip, early on the ramp} 1500 4730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 4680 0 0 {name=Mdn_lol_square2p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 4650 0 1 {name=l355 lab=vdd}
C {lab_pin.sym} 2060 4680 0 0 {name=l356 lab=dn_lol_square_b}
C {lab_pin.sym} 2100 4710 0 1 {name=l357 lab=dn_lol_square}
C {lab_pin.sym} 2100 4680 0 1 {name=l358 lab=vdd}
T {fast rising edge} 2020 4730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 4680 0 0 {name=Mdn_lol_square2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 4650 0 1 {name=l359 lab=dn_lol_square}
C {lab_pin.sym} 2580 4680 0 0 {name=l360 lab=dn_lol_square_b}
C {lab_pin.sym} 2620 4710 0 1 {name=l361 lab=vss}
C {lab_pin.sym} 2620 4680 0 1 {name=l362 lab=vss}
T {weak, only one edge counts} 2540 4730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4940 0 0 {name=Mdn_lol_passpa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4910 0 1 {name=l363 lab=vdd}
C {lab_pin.sym} -20 4940 0 0 {name=l364 lab=dn_gate}
C {lab_pin.sym} 20 4970 0 1 {name=l365 lab=dn_lol_b}
C {lab_pin.sym} 20 4940 0 1 {name=l366 lab=vdd}
T {light load on the gate} -60 4990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 4940 0 0 {name=Mdn_lol_passpb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 4910 0 1 {name=l367 lab=vdd}
C {lab_pin.sym} 500 4940 0 0 {name=l368 lab=dn_lol_square}
C {lab_pin.sym} 540 4970 0 1 {name=l369 lab=dn_lol_b}
C {lab_pin.sym} 540 4940 0 1 {name=l370 lab=vdd}
T {light load on the gate} 460 4990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 4940 0 0 {name=Mdn_lol_passna l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 4910 0 1 {name=l371 lab=dn_lol_b}
C {lab_pin.sym} 1020 4940 0 0 {name=l372 lab=dn_gate}
C {lab_pin.sym} 1060 4970 0 1 {name=l373 lab=dn_lol_pass_mid}
C {lab_pin.sym} 1060 4940 0 1 {name=l374 lab=vss}
T {light load on the gate} 980 4990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 4940 0 0 {name=Mdn_lol_passnb l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 4910 0 1 {name=l375 lab=dn_lol_pass_mid}
C {lab_pin.sym} 1540 4940 0 0 {name=l376 lab=dn_lol_square}
C {lab_pin.sym} 1580 4970 0 1 {name=l377 lab=vss}
C {lab_pin.sym} 1580 4940 0 1 {name=l378 lab=vss}
T {light load on the gate} 1500 4990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 4940 0 0 {name=Mdn_lol_bufferp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 4910 0 1 {name=l379 lab=vdd}
C {lab_pin.sym} 2060 4940 0 0 {name=l380 lab=dn_lol_b}
C {lab_pin.sym} 2100 4970 0 1 {name=l381 lab=lol_dn}
C {lab_pin.sym} 2100 4940 0 1 {name=l382 lab=vdd}
T {drives lol_flop and wire} 2020 4990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 4940 0 0 {name=Mdn_lol_buffern l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 4910 0 1 {name=l383 lab=lol_dn}
C {lab_pin.sym} 2580 4940 0 0 {name=l384 lab=dn_lol_b}
C {lab_pin.sym} 2620 4970 0 1 {name=l385 lab=vss}
C {lab_pin.sym} 2620 4940 0 1 {name=l386 lab=vss}
T {drives lol_flop and wire} 2540 4990 0 0 0.2 0.2 {}
T {DN SIDE, ACTIVITY DELAY-AND-AND} -200 5060 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 5200 0 0 {name=Rdn_act w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 5170 0 1 {name=l387 lab=dn_act_gate}
C {lab_pin.sym} 0 5230 0 1 {name=l388 lab=dn_delay_act}
T {same resistor as the main path} -60 5250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 5200 0 0 {name=Cdn_act model=cap_cmim w=1.985u l=1.985u m=1 spiceprefix=X}
C {lab_pin.sym} 520 5170 0 1 {name=l389 lab=dn_delay_act}
C {lab_pin.sym} 520 5230 0 1 {name=l390 lab=vss}
T {5.9 fF, tuned apart from the up side} 460 5250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 5200 0 0 {name=Mdn_act_square1p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 5170 0 1 {name=l391 lab=vdd}
C {lab_pin.sym} 1020 5200 0 0 {name=l392 lab=dn_delay_act}
C {lab_pin.sym} 1060 5230 0 1 {name=l393 lab=dn_act_square_b}
C {lab_pin.sym} 1060 5200 0 1 {name=l394 lab=vdd}
T {weak, only the rising ramp counts} 980 5250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 5200 0 0 {name=Mdn_act_square1n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 5170 0 1 {name=l395 lab=dn_act_square_b}
C {lab_pin.sym} 1540 5200 0 0 {name=l396 lab=dn_delay_act}
C {lab_pin.sym} 1580 5230 0 1 {name=l397 lab=vss}
C {lab_pin.sym} 1580 5200 0 1 {name=l398 lab=vss}
T {low trip, early on the ramp} 1500 5250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 5200 0 0 {name=Mdn_act_square2p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 5170 0 1 {name=l399 lab=vdd}
C {lab_pin.sym} 2060 5200 0 0 {name=l400 lab=dn_act_square_b}
C {lab_pin.sym} 2100 5230 0 1 {name=l401 lab=dn_act_square}
C {lab_pin.sym} 2100 5200 0 1 {name=l402 lab=vdd}
T {as the main path} 2020 5250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 5200 0 0 {name=Mdn_act_square2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 5170 0 1 {name=l403 lab=dn_act_square}
C {lab_pin.sym} 2580 5200 0 0 {name=l404 lab=dn_act_square_b}
C {lab_pin.sym} 2620 5230 0 1 {name=l405 lab=vss}
C {lab_pin.sym} 2620 5200 0 1 {name=l406 lab=vss}
T {as the main path} 2540 5250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5460 0 0 {name=Mdn_act_passpa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5430 0 1 {name=l407 lab=vdd}
C {lab_pin.sym} -20 5460 0 0 {name=l408 lab=dn_act_gate}
C {lab_pin.sym} 20 5490 0 1 {name=l409 lab=dn_act_b}
C {lab_pin.sym} 20 5460 0 1 {name=l410 lab=vdd}
T {as the main AND, so both edges move together} -60 5510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 5460 0 0 {name=Mdn_act_passpb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 5430 0 1 {name=l411 lab=vdd}
C {lab_pin.sym} 500 5460 0 0 {name=l412 lab=dn_act_square}
C {lab_pin.sym} 540 5490 0 1 {name=l413 lab=dn_act_b}
C {lab_pin.sym} 540 5460 0 1 {name=l414 lab=vdd}
T {as the main AND, so both edges move together} 460 5510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 5460 0 0 {name=Mdn_act_passna l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 5430 0 1 {name=l415 lab=dn_act_b}
C {lab_pin.sym} 1020 5460 0 0 {name=l416 lab=dn_act_gate}
C {lab_pin.sym} 1060 5490 0 1 {name=l417 lab=dn_act_pass_mid}
C {lab_pin.sym} 1060 5460 0 1 {name=l418 lab=vss}
T {as the main AND, so both edges move together} 980 5510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 5460 0 0 {name=Mdn_act_passnb l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 5430 0 1 {name=l419 lab=dn_act_pass_mid}
C {lab_pin.sym} 1540 5460 0 0 {name=l420 lab=dn_act_square}
C {lab_pin.sym} 1580 5490 0 1 {name=l421 lab=vss}
C {lab_pin.sym} 1580 5460 0 1 {name=l422 lab=vss}
T {as the main AND, so both edges move together} 1500 5510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 5460 0 0 {name=Mdn_act_bufferp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 5430 0 1 {name=l423 lab=vdd}
C {lab_pin.sym} 2060 5460 0 0 {name=l424 lab=dn_act_b}
C {lab_pin.sym} 2100 5490 0 1 {name=l425 lab=act_dn}
C {lab_pin.sym} 2100 5460 0 1 {name=l426 lab=vdd}
T {as the main buffer} 2020 5510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 5460 0 0 {name=Mdn_act_buffern l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 5430 0 1 {name=l427 lab=act_dn}
C {lab_pin.sym} 2580 5460 0 0 {name=l428 lab=dn_act_b}
C {lab_pin.sym} 2620 5490 0 1 {name=l429 lab=vss}
C {lab_pin.sym} 2620 5460 0 1 {name=l430 lab=vss}
T {as the main buffer} 2540 5510 0 0 0.2 0.2 {}
T {DN SIDE, WIRE LOADS} -200 5580 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 5720 0 0 {name=Cw_dn_cmp1 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 5690 0 1 {name=l431 lab=dn_cmp1}
C {lab_pin.sym} 0 5750 0 1 {name=l432 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 5720 0 0 {name=Cw_dn_cmp2 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 520 5690 0 1 {name=l433 lab=dn_cmp2}
C {lab_pin.sym} 520 5750 0 1 {name=l434 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 5720 0 0 {name=Cw_dn_up_b C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1040 5690 0 1 {name=l435 lab=dn_up_b}
C {lab_pin.sym} 1040 5750 0 1 {name=l436 lab=vss}
T {estimated} 980 5770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 5720 0 0 {name=Cw_dn_gate_b C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1560 5690 0 1 {name=l437 lab=dn_gate_b}
C {lab_pin.sym} 1560 5750 0 1 {name=l438 lab=vss}
T {estimated} 1500 5770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2080 5720 0 0 {name=Cw_dn_gate C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2080 5690 0 1 {name=l439 lab=dn_gate}
C {lab_pin.sym} 2080 5750 0 1 {name=l440 lab=vss}
T {estimated} 2020 5770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 5720 0 0 {name=Cw_dn_ramp C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2600 5690 0 1 {name=l441 lab=dn_ramp}
C {lab_pin.sym} 2600 5750 0 1 {name=l442 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 5980 0 0 {name=Cw_dn_act_gate C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 5950 0 1 {name=l443 lab=dn_act_gate}
C {lab_pin.sym} 0 6010 0 1 {name=l444 lab=vss}
T {estimated} -60 6030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 5980 0 0 {name=Cw_dn_delay C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 520 5950 0 1 {name=l445 lab=dn_delay}
C {lab_pin.sym} 520 6010 0 1 {name=l446 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 5980 0 0 {name=Cw_dn_main_square_b C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1040 5950 0 1 {name=l447 lab=dn_main_square_b}
C {lab_pin.sym} 1040 6010 0 1 {name=l448 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 5980 0 0 {name=Cw_dn_main_square C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1560 5950 0 1 {name=l449 lab=dn_main_square}
C {lab_pin.sym} 1560 6010 0 1 {name=l450 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2080 5980 0 0 {name=Cw_dn_out_b C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2080 5950 0 1 {name=l451 lab=dn_out_b}
C {lab_pin.sym} 2080 6010 0 1 {name=l452 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 5980 0 0 {name=Cw_dn_delay_lol C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2600 5950 0 1 {name=l453 lab=dn_delay_lol}
C {lab_pin.sym} 2600 6010 0 1 {name=l454 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 6240 0 0 {name=Cw_dn_lol_square_b C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 6210 0 1 {name=l455 lab=dn_lol_square_b}
C {lab_pin.sym} 0 6270 0 1 {name=l456 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 6240 0 0 {name=Cw_dn_lol_square C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 520 6210 0 1 {name=l457 lab=dn_lol_square}
C {lab_pin.sym} 520 6270 0 1 {name=l458 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 6240 0 0 {name=Cw_dn_lol_b C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1040 6210 0 1 {name=l459 lab=dn_lol_b}
C {lab_pin.sym} 1040 6270 0 1 {name=l460 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 6240 0 0 {name=Cw_dn_delay_act C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1560 6210 0 1 {name=l461 lab=dn_delay_act}
C {lab_pin.sym} 1560 6270 0 1 {name=l462 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2080 6240 0 0 {name=Cw_dn_act_square_b C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2080 6210 0 1 {name=l463 lab=dn_act_square_b}
C {lab_pin.sym} 2080 6270 0 1 {name=l464 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 6240 0 0 {name=Cw_dn_act_square C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2600 6210 0 1 {name=l465 lab=dn_act_square}
C {lab_pin.sym} 2600 6270 0 1 {name=l466 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 6500 0 0 {name=Cw_dn_act_b C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 6470 0 1 {name=l467 lab=dn_act_b}
C {lab_pin.sym} 0 6530 0 1 {name=l468 lab=vss}
