v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 60 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 120 0 0 {name=p3 lab=reference}
C {ipin.sym} -600 180 0 0 {name=p4 lab=feedback}
C {opin.sym} -600 240 0 0 {name=p5 lab=up}
C {opin.sym} -600 300 0 0 {name=p6 lab=dn}
T {NOR reset after Low Power and Low Dead Zone Phase Frequency Detector for Phase Locked Loop, section III B.
The reset waits for the NOR and two inverters, so both outputs reach full swing (about 250 ps at zero
skew) and the detector has no dead zone of its own. The keepers hold the flops through a 5 ns clock phase.} -600 -300 0 0 0.3 0.3 {}
T {UP FLOP, REFERENCE} -200 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mup_arm_r l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=reset}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=up_arm_mid}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {series pair overrides the keeper} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=Mup_arm_c l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=up_arm_mid}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=reference}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=up_arm}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vdd}
T {series pair overrides the keeper} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=Mup_arm_n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=up_arm}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=reset}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vss}
T {disarms within one gate delay} 980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=Mup_arm_sensep l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=up_arm}
C {lab_pin.sym} 1580 30 0 1 {name=l15 lab=up_arm_b}
C {lab_pin.sym} 1580 0 0 1 {name=l16 lab=vdd}
T {small, keeper sense} 1500 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=Mup_arm_sensen l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l17 lab=up_arm_b}
C {lab_pin.sym} 2060 0 0 0 {name=l18 lab=up_arm}
C {lab_pin.sym} 2100 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 2100 0 0 1 {name=l20 lab=vss}
T {small, keeper sense} 2020 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=Mup_arm_holdp l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2580 0 0 0 {name=l22 lab=up_arm_b}
C {lab_pin.sym} 2620 30 0 1 {name=l23 lab=up_arm}
C {lab_pin.sym} 2620 0 0 1 {name=l24 lab=vdd}
T {long and weak, holds only} 2540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=Mup_arm_holdn l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=up_arm}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=up_arm_b}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=vss}
T {long and weak, holds only} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=Mup_set_c l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l29 lab=up_qb}
C {lab_pin.sym} 500 260 0 0 {name=l30 lab=reference}
C {lab_pin.sym} 540 290 0 1 {name=l31 lab=up_set_mid}
C {lab_pin.sym} 540 260 0 1 {name=l32 lab=vss}
T {series pair, fast clock to output} 460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=Mup_set_a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l33 lab=up_set_mid}
C {lab_pin.sym} 1020 260 0 0 {name=l34 lab=up_arm}
C {lab_pin.sym} 1060 290 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1060 260 0 1 {name=l36 lab=vss}
T {series pair, fast clock to output} 980 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 260 0 0 {name=Mup_release l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 230 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1540 260 0 0 {name=l38 lab=reset_b}
C {lab_pin.sym} 1580 290 0 1 {name=l39 lab=up_qb}
C {lab_pin.sym} 1580 260 0 1 {name=l40 lab=vdd}
T {fast release at reset} 1500 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 260 0 0 {name=Mup_q_sensep l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 230 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 2060 260 0 0 {name=l42 lab=up_qb}
C {lab_pin.sym} 2100 290 0 1 {name=l43 lab=up_q}
C {lab_pin.sym} 2100 260 0 1 {name=l44 lab=vdd}
T {small, keeper sense} 2020 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 260 0 0 {name=Mup_q_sensen l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 230 0 1 {name=l45 lab=up_q}
C {lab_pin.sym} 2580 260 0 0 {name=l46 lab=up_qb}
C {lab_pin.sym} 2620 290 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2620 260 0 1 {name=l48 lab=vss}
T {small, keeper sense} 2540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=Mup_q_holdp l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=up_q}
C {lab_pin.sym} 20 550 0 1 {name=l51 lab=up_qb}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=vdd}
T {long and weak, holds only} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 520 0 0 {name=Mup_q_holdn l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 490 0 1 {name=l53 lab=up_qb}
C {lab_pin.sym} 500 520 0 0 {name=l54 lab=up_q}
C {lab_pin.sym} 540 550 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 540 520 0 1 {name=l56 lab=vss}
T {long and weak, holds only} 460 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 520 0 0 {name=Mup_outp l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1020 520 0 0 {name=l58 lab=up_qb}
C {lab_pin.sym} 1060 550 0 1 {name=l59 lab=up}
C {lab_pin.sym} 1060 520 0 1 {name=l60 lab=vdd}
T {drives both discriminator sides and the wire} 980 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 520 0 0 {name=Mup_outn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 490 0 1 {name=l61 lab=up}
C {lab_pin.sym} 1540 520 0 0 {name=l62 lab=up_qb}
C {lab_pin.sym} 1580 550 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1580 520 0 1 {name=l64 lab=vss}
T {drives both discriminator sides and the wire} 1500 570 0 0 0.2 0.2 {}
T {DOWN FLOP, FEEDBACK} -200 840 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 980 0 0 {name=Mdn_arm_r l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 950 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} -20 980 0 0 {name=l66 lab=reset}
C {lab_pin.sym} 20 1010 0 1 {name=l67 lab=dn_arm_mid}
C {lab_pin.sym} 20 980 0 1 {name=l68 lab=vdd}
T {series pair overrides the keeper} -60 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 980 0 0 {name=Mdn_arm_c l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 950 0 1 {name=l69 lab=dn_arm_mid}
C {lab_pin.sym} 500 980 0 0 {name=l70 lab=feedback}
C {lab_pin.sym} 540 1010 0 1 {name=l71 lab=dn_arm}
C {lab_pin.sym} 540 980 0 1 {name=l72 lab=vdd}
T {series pair overrides the keeper} 460 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 980 0 0 {name=Mdn_arm_n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 950 0 1 {name=l73 lab=dn_arm}
C {lab_pin.sym} 1020 980 0 0 {name=l74 lab=reset}
C {lab_pin.sym} 1060 1010 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1060 980 0 1 {name=l76 lab=vss}
T {disarms within one gate delay} 980 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 980 0 0 {name=Mdn_arm_sensep l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 950 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1540 980 0 0 {name=l78 lab=dn_arm}
C {lab_pin.sym} 1580 1010 0 1 {name=l79 lab=dn_arm_b}
C {lab_pin.sym} 1580 980 0 1 {name=l80 lab=vdd}
T {small, keeper sense} 1500 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 980 0 0 {name=Mdn_arm_sensen l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 950 0 1 {name=l81 lab=dn_arm_b}
C {lab_pin.sym} 2060 980 0 0 {name=l82 lab=dn_arm}
C {lab_pin.sym} 2100 1010 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2100 980 0 1 {name=l84 lab=vss}
T {small, keeper sense} 2020 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 980 0 0 {name=Mdn_arm_holdp l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 950 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 2580 980 0 0 {name=l86 lab=dn_arm_b}
C {lab_pin.sym} 2620 1010 0 1 {name=l87 lab=dn_arm}
C {lab_pin.sym} 2620 980 0 1 {name=l88 lab=vdd}
T {long and weak, holds only} 2540 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1240 0 0 {name=Mdn_arm_holdn l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1210 0 1 {name=l89 lab=dn_arm}
C {lab_pin.sym} -20 1240 0 0 {name=l90 lab=dn_arm_b}
C {lab_pin.sym} 20 1270 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 20 1240 0 1 {name=l92 lab=vss}
T {long and weak, holds only} -60 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1240 0 0 {name=Mdn_set_c l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1210 0 1 {name=l93 lab=dn_qb}
C {lab_pin.sym} 500 1240 0 0 {name=l94 lab=feedback}
C {lab_pin.sym} 540 1270 0 1 {name=l95 lab=dn_set_mid}
C {lab_pin.sym} 540 1240 0 1 {name=l96 lab=vss}
T {series pair, fast clock to output} 460 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1240 0 0 {name=Mdn_set_a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1210 0 1 {name=l97 lab=dn_set_mid}
C {lab_pin.sym} 1020 1240 0 0 {name=l98 lab=dn_arm}
C {lab_pin.sym} 1060 1270 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1060 1240 0 1 {name=l100 lab=vss}
T {series pair, fast clock to output} 980 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1240 0 0 {name=Mdn_release l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1210 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1540 1240 0 0 {name=l102 lab=reset_b}
C {lab_pin.sym} 1580 1270 0 1 {name=l103 lab=dn_qb}
C {lab_pin.sym} 1580 1240 0 1 {name=l104 lab=vdd}
T {fast release at reset} 1500 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1240 0 0 {name=Mdn_q_sensep l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1210 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 2060 1240 0 0 {name=l106 lab=dn_qb}
C {lab_pin.sym} 2100 1270 0 1 {name=l107 lab=dn_q}
C {lab_pin.sym} 2100 1240 0 1 {name=l108 lab=vdd}
T {small, keeper sense} 2020 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1240 0 0 {name=Mdn_q_sensen l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1210 0 1 {name=l109 lab=dn_q}
C {lab_pin.sym} 2580 1240 0 0 {name=l110 lab=dn_qb}
C {lab_pin.sym} 2620 1270 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2620 1240 0 1 {name=l112 lab=vss}
T {small, keeper sense} 2540 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=Mdn_q_holdp l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=l114 lab=dn_q}
C {lab_pin.sym} 20 1530 0 1 {name=l115 lab=dn_qb}
C {lab_pin.sym} 20 1500 0 1 {name=l116 lab=vdd}
T {long and weak, holds only} -60 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1500 0 0 {name=Mdn_q_holdn l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1470 0 1 {name=l117 lab=dn_qb}
C {lab_pin.sym} 500 1500 0 0 {name=l118 lab=dn_q}
C {lab_pin.sym} 540 1530 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 540 1500 0 1 {name=l120 lab=vss}
T {long and weak, holds only} 460 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1500 0 0 {name=Mdn_outp l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1470 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1020 1500 0 0 {name=l122 lab=dn_qb}
C {lab_pin.sym} 1060 1530 0 1 {name=l123 lab=dn}
C {lab_pin.sym} 1060 1500 0 1 {name=l124 lab=vdd}
T {drives both discriminator sides and the wire} 980 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1500 0 0 {name=Mdn_outn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1470 0 1 {name=l125 lab=dn}
C {lab_pin.sym} 1540 1500 0 0 {name=l126 lab=dn_qb}
C {lab_pin.sym} 1580 1530 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1580 1500 0 1 {name=l128 lab=vss}
T {drives both discriminator sides and the wire} 1500 1550 0 0 0.2 0.2 {}
T {NOR RESET AND DELAY} -200 1820 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1960 0 0 {name=Mreset_norpb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1930 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} -20 1960 0 0 {name=l130 lab=dn_qb}
C {lab_pin.sym} 20 1990 0 1 {name=l131 lab=reset_nor_mid}
C {lab_pin.sym} 20 1960 0 1 {name=l132 lab=vdd}
T {series pair, twice the nmos} -60 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1960 0 0 {name=Mreset_norpa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1930 0 1 {name=l133 lab=reset_nor_mid}
C {lab_pin.sym} 500 1960 0 0 {name=l134 lab=up_qb}
C {lab_pin.sym} 540 1990 0 1 {name=l135 lab=reset_0}
C {lab_pin.sym} 540 1960 0 1 {name=l136 lab=vdd}
T {series pair, twice the nmos} 460 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1960 0 0 {name=Mreset_norna l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1930 0 1 {name=l137 lab=reset_0}
C {lab_pin.sym} 1020 1960 0 0 {name=l138 lab=up_qb}
C {lab_pin.sym} 1060 1990 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1060 1960 0 1 {name=l140 lab=vss}
T {small, fanout one} 980 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1960 0 0 {name=Mreset_nornb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1930 0 1 {name=l141 lab=reset_0}
C {lab_pin.sym} 1540 1960 0 0 {name=l142 lab=dn_qb}
C {lab_pin.sym} 1580 1990 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1580 1960 0 1 {name=l144 lab=vss}
T {small, fanout one} 1500 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1960 0 0 {name=Mreset_delayp l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1930 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 2060 1960 0 0 {name=l146 lab=reset_0}
C {lab_pin.sym} 2100 1990 0 1 {name=l147 lab=reset_1}
C {lab_pin.sym} 2100 1960 0 1 {name=l148 lab=vdd}
T {small, part of the reset delay} 2020 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1960 0 0 {name=Mreset_delayn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1930 0 1 {name=l149 lab=reset_1}
C {lab_pin.sym} 2580 1960 0 0 {name=l150 lab=reset_0}
C {lab_pin.sym} 2620 1990 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2620 1960 0 1 {name=l152 lab=vss}
T {small, part of the reset delay} 2540 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2220 0 0 {name=Mreset_drivep l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2190 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} -20 2220 0 0 {name=l154 lab=reset_1}
C {lab_pin.sym} 20 2250 0 1 {name=l155 lab=reset}
C {lab_pin.sym} 20 2220 0 1 {name=l156 lab=vdd}
T {drives six gates and the line} -60 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2220 0 0 {name=Mreset_driven l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2190 0 1 {name=l157 lab=reset}
C {lab_pin.sym} 500 2220 0 0 {name=l158 lab=reset_1}
C {lab_pin.sym} 540 2250 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 540 2220 0 1 {name=l160 lab=vss}
T {drives six gates and the line} 460 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2220 0 0 {name=Mreset_invertp l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2190 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1020 2220 0 0 {name=l162 lab=reset}
C {lab_pin.sym} 1060 2250 0 1 {name=l163 lab=reset_b}
C {lab_pin.sym} 1060 2220 0 1 {name=l164 lab=vdd}
T {drives both release pmos} 980 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2220 0 0 {name=Mreset_invertn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2190 0 1 {name=l165 lab=reset_b}
C {lab_pin.sym} 1540 2220 0 0 {name=l166 lab=reset}
C {lab_pin.sym} 1580 2250 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1580 2220 0 1 {name=l168 lab=vss}
T {drives both release pmos} 1500 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2080 2220 0 0 {name=Creset C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2080 2190 0 1 {name=l169 lab=reset}
C {lab_pin.sym} 2080 2250 0 1 {name=l170 lab=vss}
T {reset line across both flops} 2020 2270 0 0 0.2 0.2 {}
