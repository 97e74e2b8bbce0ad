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
T {Each side is gated by the other's complement first, so the detector's reset pulse cancels at zero skew.
The complement takes five stages on purpose. Their delay cancels the pulse width lost in the and gate,
its buffer and the pump drive, so the RC alone sets the dead zone and it follows the passives over corners.
The squaring pair keeps the slow RC ramp out of the and gate. The lol path has the same cells and a smaller
capacitor (11 ps less delay at typical), so lol_flop sets before the pump moves any charge.} -600 -300 0 0 0.3 0.3 {}
T {UP SIDE} -200 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mup_cmp1p l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=dn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=up_cmp1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {complement delay, fanout one} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=Mup_cmp1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=up_cmp1}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=dn}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vss}
T {complement delay, fanout one} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=Mup_cmp2p l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=up_cmp1}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=up_cmp2}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vdd}
T {complement delay, fanout one} 980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=Mup_cmp2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 lab=up_cmp2}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=up_cmp1}
C {lab_pin.sym} 1580 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l16 lab=vss}
T {complement delay, fanout one} 1500 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=Mup_cmp3p l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 2060 0 0 0 {name=l18 lab=up_cmp2}
C {lab_pin.sym} 2100 30 0 1 {name=l19 lab=up_cmp3}
C {lab_pin.sym} 2100 0 0 1 {name=l20 lab=vdd}
T {complement delay, fanout one} 2020 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=Mup_cmp3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l21 lab=up_cmp3}
C {lab_pin.sym} 2580 0 0 0 {name=l22 lab=up_cmp2}
C {lab_pin.sym} 2620 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2620 0 0 1 {name=l24 lab=vss}
T {complement delay, fanout one} 2540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=Mup_cmp4p l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=up_cmp3}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=up_cmp4}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=vdd}
T {complement delay, fanout one} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=Mup_cmp4n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l29 lab=up_cmp4}
C {lab_pin.sym} 500 260 0 0 {name=l30 lab=up_cmp3}
C {lab_pin.sym} 540 290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 540 260 0 1 {name=l32 lab=vss}
T {complement delay, fanout one} 460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=Mup_cmp5p l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1020 260 0 0 {name=l34 lab=up_cmp4}
C {lab_pin.sym} 1060 290 0 1 {name=l35 lab=up_dn_b}
C {lab_pin.sym} 1060 260 0 1 {name=l36 lab=vdd}
T {complement delay, fanout one} 980 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 260 0 0 {name=Mup_cmp5n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 230 0 1 {name=l37 lab=up_dn_b}
C {lab_pin.sym} 1540 260 0 0 {name=l38 lab=up_cmp4}
C {lab_pin.sym} 1580 290 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1580 260 0 1 {name=l40 lab=vss}
T {complement delay, fanout one} 1500 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 260 0 0 {name=Mup_andpa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 230 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 2060 260 0 0 {name=l42 lab=up}
C {lab_pin.sym} 2100 290 0 1 {name=l43 lab=up_gate_b}
C {lab_pin.sym} 2100 260 0 1 {name=l44 lab=vdd}
T {1u, ends the pulse} 2020 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 260 0 0 {name=Mup_andpb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 230 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2580 260 0 0 {name=l46 lab=up_dn_b}
C {lab_pin.sym} 2620 290 0 1 {name=l47 lab=up_gate_b}
C {lab_pin.sym} 2620 260 0 1 {name=l48 lab=vdd}
T {1u, ends the pulse} 2540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=Mup_andna l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=up_gate_b}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=up}
C {lab_pin.sym} 20 550 0 1 {name=l51 lab=up_and_mid}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=vss}
T {stack 1.5u for a sharp start} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 520 0 0 {name=Mup_andnb l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 490 0 1 {name=l53 lab=up_and_mid}
C {lab_pin.sym} 500 520 0 0 {name=l54 lab=up_dn_b}
C {lab_pin.sym} 540 550 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 540 520 0 1 {name=l56 lab=vss}
T {stack 1.5u for a sharp start} 460 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 520 0 0 {name=Mup_drivep l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1020 520 0 0 {name=l58 lab=up_gate_b}
C {lab_pin.sym} 1060 550 0 1 {name=l59 lab=up_gate}
C {lab_pin.sym} 1060 520 0 1 {name=l60 lab=vdd}
T {low impedance against 10 kOhm} 980 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 520 0 0 {name=Mup_driven l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 490 0 1 {name=l61 lab=up_gate}
C {lab_pin.sym} 1540 520 0 0 {name=l62 lab=up_gate_b}
C {lab_pin.sym} 1580 550 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1580 520 0 1 {name=l64 lab=vss}
T {low impedance against 10 kOhm} 1500 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2080 520 0 0 {name=Rup_main w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 490 0 1 {name=l65 lab=up_gate}
C {lab_pin.sym} 2080 550 0 1 {name=l66 lab=up_delay}
T {10 kOhm, sets the dead zone with C} 2020 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 520 0 0 {name=Cup_main model=cap_cmim w=2.25u l=2.25u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 490 0 1 {name=l67 lab=up_delay}
C {lab_pin.sym} 2600 550 0 1 {name=l68 lab=vss}
T {7.6 fF, dead zone about 80 ps} 2540 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=Rup_lol w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 1 {name=l69 lab=up_gate}
C {lab_pin.sym} 0 810 0 1 {name=l70 lab=up_delay_lol}
T {same resistor as the main path} -60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 780 0 0 {name=Cup_lol model=cap_cmim w=2.06u l=2.06u m=1 spiceprefix=X}
C {lab_pin.sym} 520 750 0 1 {name=l71 lab=up_delay_lol}
C {lab_pin.sym} 520 810 0 1 {name=l72 lab=vss}
T {6.4 fF, 11 ps less delay} 460 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 780 0 0 {name=Mup_main_square1p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 750 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1020 780 0 0 {name=l74 lab=up_delay}
C {lab_pin.sym} 1060 810 0 1 {name=l75 lab=up_main_square_b}
C {lab_pin.sym} 1060 780 0 1 {name=l76 lab=vdd}
T {weak, only the rising ramp counts} 980 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 780 0 0 {name=Mup_main_square1n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 750 0 1 {name=l77 lab=up_main_square_b}
C {lab_pin.sym} 1540 780 0 0 {name=l78 lab=up_delay}
C {lab_pin.sym} 1580 810 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1580 780 0 1 {name=l80 lab=vss}
T {low trip, early on the ramp} 1500 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 780 0 0 {name=Mup_main_square2p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 750 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 2060 780 0 0 {name=l82 lab=up_main_square_b}
C {lab_pin.sym} 2100 810 0 1 {name=l83 lab=up_main_square}
C {lab_pin.sym} 2100 780 0 1 {name=l84 lab=vdd}
T {fast rising edge} 2020 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 780 0 0 {name=Mup_main_square2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 750 0 1 {name=l85 lab=up_main_square}
C {lab_pin.sym} 2580 780 0 0 {name=l86 lab=up_main_square_b}
C {lab_pin.sym} 2620 810 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2620 780 0 1 {name=l88 lab=vss}
T {weak, only one edge counts} 2540 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=Mup_lol_square1p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} -20 1040 0 0 {name=l90 lab=up_delay_lol}
C {lab_pin.sym} 20 1070 0 1 {name=l91 lab=up_lol_square_b}
C {lab_pin.sym} 20 1040 0 1 {name=l92 lab=vdd}
T {weak, only the rising ramp counts} -60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1040 0 0 {name=Mup_lol_square1n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1010 0 1 {name=l93 lab=up_lol_square_b}
C {lab_pin.sym} 500 1040 0 0 {name=l94 lab=up_delay_lol}
C {lab_pin.sym} 540 1070 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 540 1040 0 1 {name=l96 lab=vss}
T {low trip, early on the ramp} 460 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1040 0 0 {name=Mup_lol_square2p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1010 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1020 1040 0 0 {name=l98 lab=up_lol_square_b}
C {lab_pin.sym} 1060 1070 0 1 {name=l99 lab=up_lol_square}
C {lab_pin.sym} 1060 1040 0 1 {name=l100 lab=vdd}
T {fast rising edge} 980 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1040 0 0 {name=Mup_lol_square2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1010 0 1 {name=l101 lab=up_lol_square}
C {lab_pin.sym} 1540 1040 0 0 {name=l102 lab=up_lol_square_b}
C {lab_pin.sym} 1580 1070 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1580 1040 0 1 {name=l104 lab=vss}
T {weak, only one edge counts} 1500 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1040 0 0 {name=Mup_passpa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1010 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 2060 1040 0 0 {name=l106 lab=up_gate}
C {lab_pin.sym} 2100 1070 0 1 {name=l107 lab=up_out_b}
C {lab_pin.sym} 2100 1040 0 1 {name=l108 lab=vdd}
T {1u, fanout two} 2020 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1040 0 0 {name=Mup_passpb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1010 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 2580 1040 0 0 {name=l110 lab=up_main_square}
C {lab_pin.sym} 2620 1070 0 1 {name=l111 lab=up_out_b}
C {lab_pin.sym} 2620 1040 0 1 {name=l112 lab=vdd}
T {1u, fanout two} 2540 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=Mup_passna l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l113 lab=up_out_b}
C {lab_pin.sym} -20 1300 0 0 {name=l114 lab=up_gate}
C {lab_pin.sym} 20 1330 0 1 {name=l115 lab=up_pass_mid}
C {lab_pin.sym} 20 1300 0 1 {name=l116 lab=vss}
T {stack 1.5u, fanout two} -60 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1300 0 0 {name=Mup_passnb l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1270 0 1 {name=l117 lab=up_pass_mid}
C {lab_pin.sym} 500 1300 0 0 {name=l118 lab=up_main_square}
C {lab_pin.sym} 540 1330 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 540 1300 0 1 {name=l120 lab=vss}
T {stack 1.5u, fanout two} 460 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1300 0 0 {name=Mup_bufferp l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1270 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1020 1300 0 0 {name=l122 lab=up_out_b}
C {lab_pin.sym} 1060 1330 0 1 {name=l123 lab=up_out}
C {lab_pin.sym} 1060 1300 0 1 {name=l124 lab=vdd}
T {drives pump, flop and wire} 980 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1300 0 0 {name=Mup_buffern l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1270 0 1 {name=l125 lab=up_out}
C {lab_pin.sym} 1540 1300 0 0 {name=l126 lab=up_out_b}
C {lab_pin.sym} 1580 1330 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1580 1300 0 1 {name=l128 lab=vss}
T {drives pump, flop and wire} 1500 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1300 0 0 {name=Mup_lol_passpa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1270 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 2060 1300 0 0 {name=l130 lab=up_gate}
C {lab_pin.sym} 2100 1330 0 1 {name=l131 lab=up_lol_b}
C {lab_pin.sym} 2100 1300 0 1 {name=l132 lab=vdd}
T {same size as the main path} 2020 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1300 0 0 {name=Mup_lol_passpb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1270 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 2580 1300 0 0 {name=l134 lab=up_lol_square}
C {lab_pin.sym} 2620 1330 0 1 {name=l135 lab=up_lol_b}
C {lab_pin.sym} 2620 1300 0 1 {name=l136 lab=vdd}
T {same size as the main path} 2540 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=Mup_lol_passna l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l137 lab=up_lol_b}
C {lab_pin.sym} -20 1560 0 0 {name=l138 lab=up_gate}
C {lab_pin.sym} 20 1590 0 1 {name=l139 lab=up_lol_pass_mid}
C {lab_pin.sym} 20 1560 0 1 {name=l140 lab=vss}
T {same size as the main path} -60 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1560 0 0 {name=Mup_lol_passnb l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1530 0 1 {name=l141 lab=up_lol_pass_mid}
C {lab_pin.sym} 500 1560 0 0 {name=l142 lab=up_lol_square}
C {lab_pin.sym} 540 1590 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 540 1560 0 1 {name=l144 lab=vss}
T {same size as the main path} 460 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1560 0 0 {name=Mup_lol_bufferp l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1530 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1020 1560 0 0 {name=l146 lab=up_lol_b}
C {lab_pin.sym} 1060 1590 0 1 {name=l147 lab=lol_up}
C {lab_pin.sym} 1060 1560 0 1 {name=l148 lab=vdd}
T {same size as the main path} 980 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1560 0 0 {name=Mup_lol_buffern l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1530 0 1 {name=l149 lab=lol_up}
C {lab_pin.sym} 1540 1560 0 0 {name=l150 lab=up_lol_b}
C {lab_pin.sym} 1580 1590 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1580 1560 0 1 {name=l152 lab=vss}
T {same size as the main path} 1500 1610 0 0 0.2 0.2 {}
T {DOWN SIDE} -200 1880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2020 0 0 {name=Mdn_cmp1p l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1990 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} -20 2020 0 0 {name=l154 lab=up}
C {lab_pin.sym} 20 2050 0 1 {name=l155 lab=dn_cmp1}
C {lab_pin.sym} 20 2020 0 1 {name=l156 lab=vdd}
T {complement delay, fanout one} -60 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2020 0 0 {name=Mdn_cmp1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1990 0 1 {name=l157 lab=dn_cmp1}
C {lab_pin.sym} 500 2020 0 0 {name=l158 lab=up}
C {lab_pin.sym} 540 2050 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 540 2020 0 1 {name=l160 lab=vss}
T {complement delay, fanout one} 460 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2020 0 0 {name=Mdn_cmp2p l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1990 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1020 2020 0 0 {name=l162 lab=dn_cmp1}
C {lab_pin.sym} 1060 2050 0 1 {name=l163 lab=dn_cmp2}
C {lab_pin.sym} 1060 2020 0 1 {name=l164 lab=vdd}
T {complement delay, fanout one} 980 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2020 0 0 {name=Mdn_cmp2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1990 0 1 {name=l165 lab=dn_cmp2}
C {lab_pin.sym} 1540 2020 0 0 {name=l166 lab=dn_cmp1}
C {lab_pin.sym} 1580 2050 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1580 2020 0 1 {name=l168 lab=vss}
T {complement delay, fanout one} 1500 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 2020 0 0 {name=Mdn_cmp3p l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1990 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 2060 2020 0 0 {name=l170 lab=dn_cmp2}
C {lab_pin.sym} 2100 2050 0 1 {name=l171 lab=dn_cmp3}
C {lab_pin.sym} 2100 2020 0 1 {name=l172 lab=vdd}
T {complement delay, fanout one} 2020 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2020 0 0 {name=Mdn_cmp3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1990 0 1 {name=l173 lab=dn_cmp3}
C {lab_pin.sym} 2580 2020 0 0 {name=l174 lab=dn_cmp2}
C {lab_pin.sym} 2620 2050 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 2620 2020 0 1 {name=l176 lab=vss}
T {complement delay, fanout one} 2540 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2280 0 0 {name=Mdn_cmp4p l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2250 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} -20 2280 0 0 {name=l178 lab=dn_cmp3}
C {lab_pin.sym} 20 2310 0 1 {name=l179 lab=dn_cmp4}
C {lab_pin.sym} 20 2280 0 1 {name=l180 lab=vdd}
T {complement delay, fanout one} -60 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2280 0 0 {name=Mdn_cmp4n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2250 0 1 {name=l181 lab=dn_cmp4}
C {lab_pin.sym} 500 2280 0 0 {name=l182 lab=dn_cmp3}
C {lab_pin.sym} 540 2310 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 540 2280 0 1 {name=l184 lab=vss}
T {complement delay, fanout one} 460 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2280 0 0 {name=Mdn_cmp5p l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2250 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 1020 2280 0 0 {name=l186 lab=dn_cmp4}
C {lab_pin.sym} 1060 2310 0 1 {name=l187 lab=dn_up_b}
C {lab_pin.sym} 1060 2280 0 1 {name=l188 lab=vdd}
T {complement delay, fanout one} 980 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2280 0 0 {name=Mdn_cmp5n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2250 0 1 {name=l189 lab=dn_up_b}
C {lab_pin.sym} 1540 2280 0 0 {name=l190 lab=dn_cmp4}
C {lab_pin.sym} 1580 2310 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1580 2280 0 1 {name=l192 lab=vss}
T {complement delay, fanout one} 1500 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 2280 0 0 {name=Mdn_andpa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 2250 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 2060 2280 0 0 {name=l194 lab=dn}
C {lab_pin.sym} 2100 2310 0 1 {name=l195 lab=dn_gate_b}
C {lab_pin.sym} 2100 2280 0 1 {name=l196 lab=vdd}
T {1u, ends the pulse} 2020 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 2280 0 0 {name=Mdn_andpb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 2250 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 2580 2280 0 0 {name=l198 lab=dn_up_b}
C {lab_pin.sym} 2620 2310 0 1 {name=l199 lab=dn_gate_b}
C {lab_pin.sym} 2620 2280 0 1 {name=l200 lab=vdd}
T {1u, ends the pulse} 2540 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2540 0 0 {name=Mdn_andna l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2510 0 1 {name=l201 lab=dn_gate_b}
C {lab_pin.sym} -20 2540 0 0 {name=l202 lab=dn}
C {lab_pin.sym} 20 2570 0 1 {name=l203 lab=dn_and_mid}
C {lab_pin.sym} 20 2540 0 1 {name=l204 lab=vss}
T {stack 1.5u for a sharp start} -60 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2540 0 0 {name=Mdn_andnb l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2510 0 1 {name=l205 lab=dn_and_mid}
C {lab_pin.sym} 500 2540 0 0 {name=l206 lab=dn_up_b}
C {lab_pin.sym} 540 2570 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 540 2540 0 1 {name=l208 lab=vss}
T {stack 1.5u for a sharp start} 460 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2540 0 0 {name=Mdn_drivep l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2510 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 1020 2540 0 0 {name=l210 lab=dn_gate_b}
C {lab_pin.sym} 1060 2570 0 1 {name=l211 lab=dn_gate}
C {lab_pin.sym} 1060 2540 0 1 {name=l212 lab=vdd}
T {low impedance against 10 kOhm} 980 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2540 0 0 {name=Mdn_driven l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2510 0 1 {name=l213 lab=dn_gate}
C {lab_pin.sym} 1540 2540 0 0 {name=l214 lab=dn_gate_b}
C {lab_pin.sym} 1580 2570 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1580 2540 0 1 {name=l216 lab=vss}
T {low impedance against 10 kOhm} 1500 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2080 2540 0 0 {name=Rdn_main w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 2510 0 1 {name=l217 lab=dn_gate}
C {lab_pin.sym} 2080 2570 0 1 {name=l218 lab=dn_delay}
T {10 kOhm, sets the dead zone with C} 2020 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 2540 0 0 {name=Cdn_main model=cap_cmim w=2.25u l=2.25u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 2510 0 1 {name=l219 lab=dn_delay}
C {lab_pin.sym} 2600 2570 0 1 {name=l220 lab=vss}
T {7.6 fF, dead zone about 80 ps} 2540 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2800 0 0 {name=Rdn_lol w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2770 0 1 {name=l221 lab=dn_gate}
C {lab_pin.sym} 0 2830 0 1 {name=l222 lab=dn_delay_lol}
T {same resistor as the main path} -60 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 2800 0 0 {name=Cdn_lol model=cap_cmim w=2.06u l=2.06u m=1 spiceprefix=X}
C {lab_pin.sym} 520 2770 0 1 {name=l223 lab=dn_delay_lol}
C {lab_pin.sym} 520 2830 0 1 {name=l224 lab=vss}
T {6.4 fF, 11 ps less delay} 460 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2800 0 0 {name=Mdn_main_square1p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2770 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 1020 2800 0 0 {name=l226 lab=dn_delay}
C {lab_pin.sym} 1060 2830 0 1 {name=l227 lab=dn_main_square_b}
C {lab_pin.sym} 1060 2800 0 1 {name=l228 lab=vdd}
T {weak, only the rising ramp counts} 980 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2800 0 0 {name=Mdn_main_square1n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2770 0 1 {name=l229 lab=dn_main_square_b}
C {lab_pin.sym} 1540 2800 0 0 {name=l230 lab=dn_delay}
C {lab_pin.sym} 1580 2830 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1580 2800 0 1 {name=l232 lab=vss}
T {low trip, early on the ramp} 1500 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 2800 0 0 {name=Mdn_main_square2p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 2770 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 2060 2800 0 0 {name=l234 lab=dn_main_square_b}
C {lab_pin.sym} 2100 2830 0 1 {name=l235 lab=dn_main_square}
C {lab_pin.sym} 2100 2800 0 1 {name=l236 lab=vdd}
T {fast rising edge} 2020 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2800 0 0 {name=Mdn_main_square2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 2770 0 1 {name=l237 lab=dn_main_square}
C {lab_pin.sym} 2580 2800 0 0 {name=l238 lab=dn_main_square_b}
C {lab_pin.sym} 2620 2830 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 2620 2800 0 1 {name=l240 lab=vss}
T {weak, only one edge counts} 2540 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3060 0 0 {name=Mdn_lol_square1p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3030 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} -20 3060 0 0 {name=l242 lab=dn_delay_lol}
C {lab_pin.sym} 20 3090 0 1 {name=l243 lab=dn_lol_square_b}
C {lab_pin.sym} 20 3060 0 1 {name=l244 lab=vdd}
T {weak, only the rising ramp counts} -60 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3060 0 0 {name=Mdn_lol_square1n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3030 0 1 {name=l245 lab=dn_lol_square_b}
C {lab_pin.sym} 500 3060 0 0 {name=l246 lab=dn_delay_lol}
C {lab_pin.sym} 540 3090 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 540 3060 0 1 {name=l248 lab=vss}
T {low trip, early on the ramp} 460 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3060 0 0 {name=Mdn_lol_square2p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3030 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 1020 3060 0 0 {name=l250 lab=dn_lol_square_b}
C {lab_pin.sym} 1060 3090 0 1 {name=l251 lab=dn_lol_square}
C {lab_pin.sym} 1060 3060 0 1 {name=l252 lab=vdd}
T {fast rising edge} 980 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3060 0 0 {name=Mdn_lol_square2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3030 0 1 {name=l253 lab=dn_lol_square}
C {lab_pin.sym} 1540 3060 0 0 {name=l254 lab=dn_lol_square_b}
C {lab_pin.sym} 1580 3090 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 1580 3060 0 1 {name=l256 lab=vss}
T {weak, only one edge counts} 1500 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 3060 0 0 {name=Mdn_passpa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 3030 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 2060 3060 0 0 {name=l258 lab=dn_gate}
C {lab_pin.sym} 2100 3090 0 1 {name=l259 lab=dn_out_b}
C {lab_pin.sym} 2100 3060 0 1 {name=l260 lab=vdd}
T {1u, fanout two} 2020 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 3060 0 0 {name=Mdn_passpb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 3030 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 2580 3060 0 0 {name=l262 lab=dn_main_square}
C {lab_pin.sym} 2620 3090 0 1 {name=l263 lab=dn_out_b}
C {lab_pin.sym} 2620 3060 0 1 {name=l264 lab=vdd}
T {1u, fanout two} 2540 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3320 0 0 {name=Mdn_passna l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3290 0 1 {name=l265 lab=dn_out_b}
C {lab_pin.sym} -20 3320 0 0 {name=l266 lab=dn_gate}
C {lab_pin.sym} 20 3350 0 1 {name=l267 lab=dn_pass_mid}
C {lab_pin.sym} 20 3320 0 1 {name=l268 lab=vss}
T {stack 1.5u, fanout two} -60 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3320 0 0 {name=Mdn_passnb l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3290 0 1 {name=l269 lab=dn_pass_mid}
C {lab_pin.sym} 500 3320 0 0 {name=l270 lab=dn_main_square}
C {lab_pin.sym} 540 3350 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 540 3320 0 1 {name=l272 lab=vss}
T {stack 1.5u, fanout two} 460 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3320 0 0 {name=Mdn_bufferp l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3290 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 1020 3320 0 0 {name=l274 lab=dn_out_b}
C {lab_pin.sym} 1060 3350 0 1 {name=l275 lab=dn_out}
C {lab_pin.sym} 1060 3320 0 1 {name=l276 lab=vdd}
T {drives pump, flop and wire} 980 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3320 0 0 {name=Mdn_buffern l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3290 0 1 {name=l277 lab=dn_out}
C {lab_pin.sym} 1540 3320 0 0 {name=l278 lab=dn_out_b}
C {lab_pin.sym} 1580 3350 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 1580 3320 0 1 {name=l280 lab=vss}
T {drives pump, flop and wire} 1500 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 3320 0 0 {name=Mdn_lol_passpa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 3290 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 2060 3320 0 0 {name=l282 lab=dn_gate}
C {lab_pin.sym} 2100 3350 0 1 {name=l283 lab=dn_lol_b}
C {lab_pin.sym} 2100 3320 0 1 {name=l284 lab=vdd}
T {same size as the main path} 2020 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 3320 0 0 {name=Mdn_lol_passpb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 3290 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} 2580 3320 0 0 {name=l286 lab=dn_lol_square}
C {lab_pin.sym} 2620 3350 0 1 {name=l287 lab=dn_lol_b}
C {lab_pin.sym} 2620 3320 0 1 {name=l288 lab=vdd}
T {same size as the main path} 2540 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3580 0 0 {name=Mdn_lol_passna l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3550 0 1 {name=l289 lab=dn_lol_b}
C {lab_pin.sym} -20 3580 0 0 {name=l290 lab=dn_gate}
C {lab_pin.sym} 20 3610 0 1 {name=l291 lab=dn_lol_pass_mid}
C {lab_pin.sym} 20 3580 0 1 {name=l292 lab=vss}
T {same size as the main path} -60 3630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3580 0 0 {name=Mdn_lol_passnb l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3550 0 1 {name=l293 lab=dn_lol_pass_mid}
C {lab_pin.sym} 500 3580 0 0 {name=l294 lab=dn_lol_square}
C {lab_pin.sym} 540 3610 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 540 3580 0 1 {name=l296 lab=vss}
T {same size as the main path} 460 3630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3580 0 0 {name=Mdn_lol_bufferp l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3550 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 1020 3580 0 0 {name=l298 lab=dn_lol_b}
C {lab_pin.sym} 1060 3610 0 1 {name=l299 lab=lol_dn}
C {lab_pin.sym} 1060 3580 0 1 {name=l300 lab=vdd}
T {same size as the main path} 980 3630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3580 0 0 {name=Mdn_lol_buffern l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3550 0 1 {name=l301 lab=lol_dn}
C {lab_pin.sym} 1540 3580 0 0 {name=l302 lab=dn_lol_b}
C {lab_pin.sym} 1580 3610 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 1580 3580 0 1 {name=l304 lab=vss}
T {same size as the main path} 1500 3630 0 0 0.2 0.2 {}
