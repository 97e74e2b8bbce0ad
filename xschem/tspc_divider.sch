v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} 160 -200 0 0 {name=p2 lab=vss}
C {ipin.sym} 320 -200 0 0 {name=p3 lab=clock}
C {ipin.sym} 480 -200 0 0 {name=p4 lab=gate}
C {opin.sym} 640 -200 0 0 {name=p5 lab=divided}
C {opin.sym} 800 -200 0 0 {name=p6 lab=state3}
C {opin.sym} 960 -200 0 0 {name=p7 lab=state2}
C {opin.sym} 1120 -200 0 0 {name=p8 lab=state1}
C {opin.sym} 1280 -200 0 0 {name=p9 lab=state0}
T {Counting with the gate
count = 16 x (wraps of the state from 15 to 0) + end state - start state
The divider has no clear, and the count is right from any start state.} 0 0 0 0 0.3 0.3 {}
T {CLOCK GATE} 0 220 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 100 430 0 0 {name=C1
model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 100 400 0 0 {name=l1 lab=clock}
C {lab_pin.sym} 100 460 0 0 {name=l2 lab=vss}
T {clock wire from the converter} 160 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 430 0 0 {name=MG1p
l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 400 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 640 430 0 0 {name=l4 lab=clock}
C {lab_pin.sym} 680 460 0 1 {name=l5 lab=clock_b}
C {lab_pin.sym} 680 430 0 1 {name=l6 lab=vdd}
T {small load on the converter} 720 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 430 0 0 {name=MG1n
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 400 0 1 {name=l7 lab=clock_b}
C {lab_pin.sym} 1200 430 0 0 {name=l8 lab=clock}
C {lab_pin.sym} 1240 460 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 1240 430 0 1 {name=l10 lab=vss}
T {with MG1p} 1280 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 430 0 0 {name=MG2p
l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 400 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1760 430 0 0 {name=l12 lab=clock_b}
C {lab_pin.sym} 1800 460 0 1 {name=l13 lab=clock_d}
C {lab_pin.sym} 1800 430 0 1 {name=l14 lab=vdd}
T {the nand sees the clock after the latch has shut} 1840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 430 0 0 {name=MG2n
l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 400 0 1 {name=l15 lab=clock_d}
C {lab_pin.sym} 2320 430 0 0 {name=l16 lab=clock_b}
C {lab_pin.sym} 2360 460 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 2360 430 0 1 {name=l18 lab=vss}
T {with MG2p} 2400 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 690 0 0 {name=MG3n
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 660 0 1 {name=l19 lab=gate}
C {lab_pin.sym} 80 690 0 0 {name=l20 lab=clock_b}
C {lab_pin.sym} 120 720 0 1 {name=l21 lab=gate_m}
C {lab_pin.sym} 120 690 0 1 {name=l22 lab=vss}
T {latch, open while the clock is low} 160 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 690 0 0 {name=MG3p
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 660 0 1 {name=l23 lab=gate_m}
C {lab_pin.sym} 640 690 0 0 {name=l24 lab=clock}
C {lab_pin.sym} 680 720 0 1 {name=l25 lab=gate}
C {lab_pin.sym} 680 690 0 1 {name=l26 lab=vdd}
T {shuts on the clock edge itself} 720 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 690 0 0 {name=MG4p
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 660 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1200 690 0 0 {name=l28 lab=gate_m}
C {lab_pin.sym} 1240 720 0 1 {name=l29 lab=gate_mb}
C {lab_pin.sym} 1240 690 0 1 {name=l30 lab=vdd}
T {small} 1280 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 690 0 0 {name=MG4n
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 660 0 1 {name=l31 lab=gate_mb}
C {lab_pin.sym} 1760 690 0 0 {name=l32 lab=gate_m}
C {lab_pin.sym} 1800 720 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1800 690 0 1 {name=l34 lab=vss}
T {with MG4p} 1840 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 690 0 0 {name=MG5p
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 660 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 2320 690 0 0 {name=l36 lab=gate_mb}
C {lab_pin.sym} 2360 720 0 1 {name=l37 lab=enable}
C {lab_pin.sym} 2360 690 0 1 {name=l38 lab=vdd}
T {small} 2400 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 950 0 0 {name=MG5n
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 920 0 1 {name=l39 lab=enable}
C {lab_pin.sym} 80 950 0 0 {name=l40 lab=gate_mb}
C {lab_pin.sym} 120 980 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 120 950 0 1 {name=l42 lab=vss}
T {with MG5p} 160 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 950 0 0 {name=MG6n
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 920 0 1 {name=l43 lab=enable}
C {lab_pin.sym} 640 950 0 0 {name=l44 lab=clock}
C {lab_pin.sym} 680 980 0 1 {name=l45 lab=gate_m}
C {lab_pin.sym} 680 950 0 1 {name=l46 lab=vss}
T {latch hold, small} 720 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 950 0 0 {name=MG6p
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 920 0 1 {name=l47 lab=gate_m}
C {lab_pin.sym} 1200 950 0 0 {name=l48 lab=clock_b}
C {lab_pin.sym} 1240 980 0 1 {name=l49 lab=enable}
C {lab_pin.sym} 1240 950 0 1 {name=l50 lab=vdd}
T {small} 1280 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 950 0 0 {name=MG7
l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 920 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1760 950 0 0 {name=l52 lab=clock_d}
C {lab_pin.sym} 1800 980 0 1 {name=l53 lab=gated_b}
C {lab_pin.sym} 1800 950 0 1 {name=l54 lab=vdd}
T {nand, drives MG11} 1840 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 950 0 0 {name=MG8
l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 920 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 2320 950 0 0 {name=l56 lab=enable}
C {lab_pin.sym} 2360 980 0 1 {name=l57 lab=gated_b}
C {lab_pin.sym} 2360 950 0 1 {name=l58 lab=vdd}
T {as MG7} 2400 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1210 0 0 {name=MG9
l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1180 0 1 {name=l59 lab=gated_b}
C {lab_pin.sym} 80 1210 0 0 {name=l60 lab=clock_d}
C {lab_pin.sym} 120 1240 0 1 {name=l61 lab=nand_mid}
C {lab_pin.sym} 120 1210 0 1 {name=l62 lab=vss}
T {as MG7} 160 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1210 0 0 {name=MG10
l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1180 0 1 {name=l63 lab=nand_mid}
C {lab_pin.sym} 640 1210 0 0 {name=l64 lab=enable}
C {lab_pin.sym} 680 1240 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 680 1210 0 1 {name=l66 lab=vss}
T {as MG7} 720 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 1210 0 0 {name=MG11p
l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 1180 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1200 1210 0 0 {name=l68 lab=gated_b}
C {lab_pin.sym} 1240 1240 0 1 {name=l69 lab=gated}
C {lab_pin.sym} 1240 1210 0 1 {name=l70 lab=vdd}
T {drives both TSPC flops} 1280 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 1210 0 0 {name=MG11n
l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 1180 0 1 {name=l71 lab=gated}
C {lab_pin.sym} 1760 1210 0 0 {name=l72 lab=gated_b}
C {lab_pin.sym} 1800 1240 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1800 1210 0 1 {name=l74 lab=vss}
T {with MG11p} 1840 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2340 1210 0 0 {name=CG1
model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2340 1180 0 0 {name=l75 lab=gated}
C {lab_pin.sym} 2340 1240 0 0 {name=l76 lab=vss}
T {gated clock wire} 2400 1120 0 0 0.2 0.2 {}
T {FIRST STAGE} 0 1570 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1780 0 0 {name=MT1
l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1750 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 80 1780 0 0 {name=l78 lab=first_qb}
C {lab_pin.sym} 120 1810 0 1 {name=l79 lab=mt_a}
C {lab_pin.sym} 120 1780 0 1 {name=l80 lab=vdd}
T {TSPC at 1.6 GHz, slow corner} 160 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1780 0 0 {name=MT2
l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1750 0 1 {name=l81 lab=mt_a}
C {lab_pin.sym} 640 1780 0 0 {name=l82 lab=gated}
C {lab_pin.sym} 680 1810 0 1 {name=l83 lab=mt_x}
C {lab_pin.sym} 680 1780 0 1 {name=l84 lab=vdd}
T {as MT1} 720 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1780 0 0 {name=MT3
l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 1750 0 1 {name=l85 lab=mt_x}
C {lab_pin.sym} 1200 1780 0 0 {name=l86 lab=first_qb}
C {lab_pin.sym} 1240 1810 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1240 1780 0 1 {name=l88 lab=vss}
T {TSPC at 1.6 GHz, slow corner} 1280 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1780 0 0 {name=MT4
l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 1750 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1760 1780 0 0 {name=l90 lab=gated}
C {lab_pin.sym} 1800 1810 0 1 {name=l91 lab=mt_y}
C {lab_pin.sym} 1800 1780 0 1 {name=l92 lab=vdd}
T {precharge} 1840 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1780 0 0 {name=MT5
l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1750 0 1 {name=l93 lab=mt_y}
C {lab_pin.sym} 2320 1780 0 0 {name=l94 lab=mt_x}
C {lab_pin.sym} 2360 1810 0 1 {name=l95 lab=mt_b}
C {lab_pin.sym} 2360 1780 0 1 {name=l96 lab=vss}
T {as MT3} 2400 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2040 0 0 {name=MT6
l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2010 0 1 {name=l97 lab=mt_b}
C {lab_pin.sym} 80 2040 0 0 {name=l98 lab=gated}
C {lab_pin.sym} 120 2070 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 120 2040 0 1 {name=l100 lab=vss}
T {as MT3} 160 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 2040 0 0 {name=MT7
l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 2010 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 640 2040 0 0 {name=l102 lab=mt_y}
C {lab_pin.sym} 680 2070 0 1 {name=l103 lab=first_qb}
C {lab_pin.sym} 680 2040 0 1 {name=l104 lab=vdd}
T {as MT1} 720 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 2040 0 0 {name=MT8
l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 2010 0 1 {name=l105 lab=first_qb}
C {lab_pin.sym} 1200 2040 0 0 {name=l106 lab=mt_y}
C {lab_pin.sym} 1240 2070 0 1 {name=l107 lab=mt_c}
C {lab_pin.sym} 1240 2040 0 1 {name=l108 lab=vss}
T {as MT3} 1280 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 2040 0 0 {name=MT9
l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 2010 0 1 {name=l109 lab=mt_c}
C {lab_pin.sym} 1760 2040 0 0 {name=l110 lab=gated}
C {lab_pin.sym} 1800 2070 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1800 2040 0 1 {name=l112 lab=vss}
T {as MT8} 1840 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 2040 0 0 {name=MT10p
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 2010 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 2320 2040 0 0 {name=l114 lab=first_qb}
C {lab_pin.sym} 2360 2070 0 1 {name=l115 lab=bit0}
C {lab_pin.sym} 2360 2040 0 1 {name=l116 lab=vdd}
T {small} 2400 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2300 0 0 {name=MT10n
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2270 0 1 {name=l117 lab=bit0}
C {lab_pin.sym} 80 2300 0 0 {name=l118 lab=first_qb}
C {lab_pin.sym} 120 2330 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 120 2300 0 1 {name=l120 lab=vss}
T {with MT10p} 160 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 2300 0 0 {name=MT12p
l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 2270 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 640 2300 0 0 {name=l122 lab=bit0}
C {lab_pin.sym} 680 2330 0 1 {name=l123 lab=first_qb}
C {lab_pin.sym} 680 2300 0 1 {name=l124 lab=vdd}
T {keeper, holds the state while the gate is shut} 720 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 2300 0 0 {name=MT12n
l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 2270 0 1 {name=l125 lab=first_qb}
C {lab_pin.sym} 1200 2300 0 0 {name=l126 lab=bit0}
C {lab_pin.sym} 1240 2330 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1240 2300 0 1 {name=l128 lab=vss}
T {with MT12p} 1280 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 2300 0 0 {name=MT14p
l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 2270 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1760 2300 0 0 {name=l130 lab=first_qb}
C {lab_pin.sym} 1800 2330 0 1 {name=l131 lab=state0}
C {lab_pin.sym} 1800 2300 0 1 {name=l132 lab=vdd}
T {state buffer, drives the wire to the logic} 1840 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 2300 0 0 {name=MT14n
l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 2270 0 1 {name=l133 lab=state0}
C {lab_pin.sym} 2320 2300 0 0 {name=l134 lab=first_qb}
C {lab_pin.sym} 2360 2330 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2360 2300 0 1 {name=l136 lab=vss}
T {with MT14p} 2400 2210 0 0 0.2 0.2 {}
T {STAGES 2 TO 4} 0 2660 0 0 0.4 0.4 {}
T {Static flops, so that a stopped clock keeps the state} 0 2740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2930 0 0 {name=MF1Ip
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2900 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 80 2930 0 0 {name=l138 lab=bit0}
C {lab_pin.sym} 120 2960 0 1 {name=l139 lab=clock1_b}
C {lab_pin.sym} 120 2930 0 1 {name=l140 lab=vdd}
T {small, 800 MHz at most} 160 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2930 0 0 {name=MF1In
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2900 0 1 {name=l141 lab=clock1_b}
C {lab_pin.sym} 640 2930 0 0 {name=l142 lab=bit0}
C {lab_pin.sym} 680 2960 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 680 2930 0 1 {name=l144 lab=vss}
T {with MF1Ip} 720 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 2930 0 0 {name=MF1Mn
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 2900 0 1 {name=l145 lab=slave1}
C {lab_pin.sym} 1200 2930 0 0 {name=l146 lab=bit0}
C {lab_pin.sym} 1240 2960 0 1 {name=l147 lab=master1}
C {lab_pin.sym} 1240 2930 0 1 {name=l148 lab=vss}
T {master, open while the clock is high} 1280 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 2930 0 0 {name=MF1Mp
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 2900 0 1 {name=l149 lab=master1}
C {lab_pin.sym} 1760 2930 0 0 {name=l150 lab=clock1_b}
C {lab_pin.sym} 1800 2960 0 1 {name=l151 lab=slave1}
C {lab_pin.sym} 1800 2930 0 1 {name=l152 lab=vdd}
T {small} 1840 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 2930 0 0 {name=MF1Ap
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 2900 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 2320 2930 0 0 {name=l154 lab=master1}
C {lab_pin.sym} 2360 2960 0 1 {name=l155 lab=master1_b}
C {lab_pin.sym} 2360 2930 0 1 {name=l156 lab=vdd}
T {small} 2400 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3190 0 0 {name=MF1An
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3160 0 1 {name=l157 lab=master1_b}
C {lab_pin.sym} 80 3190 0 0 {name=l158 lab=master1}
C {lab_pin.sym} 120 3220 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 120 3190 0 1 {name=l160 lab=vss}
T {with MF1Ap} 160 3100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 3190 0 0 {name=MF1Fp1
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 3160 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 640 3190 0 0 {name=l162 lab=master1_b}
C {lab_pin.sym} 680 3220 0 1 {name=l163 lab=mf1f_p}
C {lab_pin.sym} 680 3190 0 1 {name=l164 lab=vdd}
T {master hold, small} 720 3100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 3190 0 0 {name=MF1Fp2
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 3160 0 1 {name=l165 lab=mf1f_p}
C {lab_pin.sym} 1200 3190 0 0 {name=l166 lab=bit0}
C {lab_pin.sym} 1240 3220 0 1 {name=l167 lab=master1}
C {lab_pin.sym} 1240 3190 0 1 {name=l168 lab=vdd}
T {small} 1280 3100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 3190 0 0 {name=MF1Fn1
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 3160 0 1 {name=l169 lab=master1}
C {lab_pin.sym} 1760 3190 0 0 {name=l170 lab=clock1_b}
C {lab_pin.sym} 1800 3220 0 1 {name=l171 lab=mf1f_n}
C {lab_pin.sym} 1800 3190 0 1 {name=l172 lab=vss}
T {small} 1840 3100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 3190 0 0 {name=MF1Fn2
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 3160 0 1 {name=l173 lab=mf1f_n}
C {lab_pin.sym} 2320 3190 0 0 {name=l174 lab=master1_b}
C {lab_pin.sym} 2360 3220 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 2360 3190 0 1 {name=l176 lab=vss}
T {small} 2400 3100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3450 0 0 {name=MF1Sn
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3420 0 1 {name=l177 lab=master1_b}
C {lab_pin.sym} 80 3450 0 0 {name=l178 lab=clock1_b}
C {lab_pin.sym} 120 3480 0 1 {name=l179 lab=slave1}
C {lab_pin.sym} 120 3450 0 1 {name=l180 lab=vss}
T {slave, open while the clock is low} 160 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 3450 0 0 {name=MF1Sp
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 3420 0 1 {name=l181 lab=slave1}
C {lab_pin.sym} 640 3450 0 0 {name=l182 lab=bit0}
C {lab_pin.sym} 680 3480 0 1 {name=l183 lab=master1_b}
C {lab_pin.sym} 680 3450 0 1 {name=l184 lab=vdd}
T {small} 720 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 3450 0 0 {name=MF1Bp
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 3420 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 1200 3450 0 0 {name=l186 lab=slave1}
C {lab_pin.sym} 1240 3480 0 1 {name=l187 lab=bit1}
C {lab_pin.sym} 1240 3450 0 1 {name=l188 lab=vdd}
T {small} 1280 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 3450 0 0 {name=MF1Bn
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 3420 0 1 {name=l189 lab=bit1}
C {lab_pin.sym} 1760 3450 0 0 {name=l190 lab=slave1}
C {lab_pin.sym} 1800 3480 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1800 3450 0 1 {name=l192 lab=vss}
T {with MF1Bp} 1840 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 3450 0 0 {name=MF1Gp1
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 3420 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 2320 3450 0 0 {name=l194 lab=bit1}
C {lab_pin.sym} 2360 3480 0 1 {name=l195 lab=mf1g_p}
C {lab_pin.sym} 2360 3450 0 1 {name=l196 lab=vdd}
T {slave hold, small} 2400 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3710 0 0 {name=MF1Gp2
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3680 0 1 {name=l197 lab=mf1g_p}
C {lab_pin.sym} 80 3710 0 0 {name=l198 lab=clock1_b}
C {lab_pin.sym} 120 3740 0 1 {name=l199 lab=slave1}
C {lab_pin.sym} 120 3710 0 1 {name=l200 lab=vdd}
T {small} 160 3620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 3710 0 0 {name=MF1Gn1
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 3680 0 1 {name=l201 lab=slave1}
C {lab_pin.sym} 640 3710 0 0 {name=l202 lab=bit0}
C {lab_pin.sym} 680 3740 0 1 {name=l203 lab=mf1g_n}
C {lab_pin.sym} 680 3710 0 1 {name=l204 lab=vss}
T {small} 720 3620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 3710 0 0 {name=MF1Gn2
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 3680 0 1 {name=l205 lab=mf1g_n}
C {lab_pin.sym} 1200 3710 0 0 {name=l206 lab=bit1}
C {lab_pin.sym} 1240 3740 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1240 3710 0 1 {name=l208 lab=vss}
T {small} 1280 3620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 3710 0 0 {name=MF1Op
l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 3680 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 1760 3710 0 0 {name=l210 lab=slave1}
C {lab_pin.sym} 1800 3740 0 1 {name=l211 lab=state1}
C {lab_pin.sym} 1800 3710 0 1 {name=l212 lab=vdd}
T {state buffer, drives the wire to the logic} 1840 3620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 3710 0 0 {name=MF1On
l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 3680 0 1 {name=l213 lab=state1}
C {lab_pin.sym} 2320 3710 0 0 {name=l214 lab=slave1}
C {lab_pin.sym} 2360 3740 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 2360 3710 0 1 {name=l216 lab=vss}
T {with MF1Op} 2400 3620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3970 0 0 {name=MF2Ip
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3940 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 80 3970 0 0 {name=l218 lab=bit1}
C {lab_pin.sym} 120 4000 0 1 {name=l219 lab=clock2_b}
C {lab_pin.sym} 120 3970 0 1 {name=l220 lab=vdd}
T {small, 800 MHz at most} 160 3880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 3970 0 0 {name=MF2In
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 3940 0 1 {name=l221 lab=clock2_b}
C {lab_pin.sym} 640 3970 0 0 {name=l222 lab=bit1}
C {lab_pin.sym} 680 4000 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 680 3970 0 1 {name=l224 lab=vss}
T {with MF2Ip} 720 3880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 3970 0 0 {name=MF2Mn
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 3940 0 1 {name=l225 lab=slave2}
C {lab_pin.sym} 1200 3970 0 0 {name=l226 lab=bit1}
C {lab_pin.sym} 1240 4000 0 1 {name=l227 lab=master2}
C {lab_pin.sym} 1240 3970 0 1 {name=l228 lab=vss}
T {master, open while the clock is high} 1280 3880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 3970 0 0 {name=MF2Mp
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 3940 0 1 {name=l229 lab=master2}
C {lab_pin.sym} 1760 3970 0 0 {name=l230 lab=clock2_b}
C {lab_pin.sym} 1800 4000 0 1 {name=l231 lab=slave2}
C {lab_pin.sym} 1800 3970 0 1 {name=l232 lab=vdd}
T {small} 1840 3880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 3970 0 0 {name=MF2Ap
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 3940 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 2320 3970 0 0 {name=l234 lab=master2}
C {lab_pin.sym} 2360 4000 0 1 {name=l235 lab=master2_b}
C {lab_pin.sym} 2360 3970 0 1 {name=l236 lab=vdd}
T {small} 2400 3880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 4230 0 0 {name=MF2An
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 4200 0 1 {name=l237 lab=master2_b}
C {lab_pin.sym} 80 4230 0 0 {name=l238 lab=master2}
C {lab_pin.sym} 120 4260 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 120 4230 0 1 {name=l240 lab=vss}
T {with MF2Ap} 160 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 4230 0 0 {name=MF2Fp1
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 4200 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 640 4230 0 0 {name=l242 lab=master2_b}
C {lab_pin.sym} 680 4260 0 1 {name=l243 lab=mf2f_p}
C {lab_pin.sym} 680 4230 0 1 {name=l244 lab=vdd}
T {master hold, small} 720 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 4230 0 0 {name=MF2Fp2
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 4200 0 1 {name=l245 lab=mf2f_p}
C {lab_pin.sym} 1200 4230 0 0 {name=l246 lab=bit1}
C {lab_pin.sym} 1240 4260 0 1 {name=l247 lab=master2}
C {lab_pin.sym} 1240 4230 0 1 {name=l248 lab=vdd}
T {small} 1280 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 4230 0 0 {name=MF2Fn1
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 4200 0 1 {name=l249 lab=master2}
C {lab_pin.sym} 1760 4230 0 0 {name=l250 lab=clock2_b}
C {lab_pin.sym} 1800 4260 0 1 {name=l251 lab=mf2f_n}
C {lab_pin.sym} 1800 4230 0 1 {name=l252 lab=vss}
T {small} 1840 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 4230 0 0 {name=MF2Fn2
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 4200 0 1 {name=l253 lab=mf2f_n}
C {lab_pin.sym} 2320 4230 0 0 {name=l254 lab=master2_b}
C {lab_pin.sym} 2360 4260 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 2360 4230 0 1 {name=l256 lab=vss}
T {small} 2400 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 4490 0 0 {name=MF2Sn
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 4460 0 1 {name=l257 lab=master2_b}
C {lab_pin.sym} 80 4490 0 0 {name=l258 lab=clock2_b}
C {lab_pin.sym} 120 4520 0 1 {name=l259 lab=slave2}
C {lab_pin.sym} 120 4490 0 1 {name=l260 lab=vss}
T {slave, open while the clock is low} 160 4400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 4490 0 0 {name=MF2Sp
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 4460 0 1 {name=l261 lab=slave2}
C {lab_pin.sym} 640 4490 0 0 {name=l262 lab=bit1}
C {lab_pin.sym} 680 4520 0 1 {name=l263 lab=master2_b}
C {lab_pin.sym} 680 4490 0 1 {name=l264 lab=vdd}
T {small} 720 4400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 4490 0 0 {name=MF2Bp
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 4460 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 1200 4490 0 0 {name=l266 lab=slave2}
C {lab_pin.sym} 1240 4520 0 1 {name=l267 lab=bit2}
C {lab_pin.sym} 1240 4490 0 1 {name=l268 lab=vdd}
T {small} 1280 4400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 4490 0 0 {name=MF2Bn
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 4460 0 1 {name=l269 lab=bit2}
C {lab_pin.sym} 1760 4490 0 0 {name=l270 lab=slave2}
C {lab_pin.sym} 1800 4520 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 1800 4490 0 1 {name=l272 lab=vss}
T {with MF2Bp} 1840 4400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 4490 0 0 {name=MF2Gp1
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 4460 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 2320 4490 0 0 {name=l274 lab=bit2}
C {lab_pin.sym} 2360 4520 0 1 {name=l275 lab=mf2g_p}
C {lab_pin.sym} 2360 4490 0 1 {name=l276 lab=vdd}
T {slave hold, small} 2400 4400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 4750 0 0 {name=MF2Gp2
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 4720 0 1 {name=l277 lab=mf2g_p}
C {lab_pin.sym} 80 4750 0 0 {name=l278 lab=clock2_b}
C {lab_pin.sym} 120 4780 0 1 {name=l279 lab=slave2}
C {lab_pin.sym} 120 4750 0 1 {name=l280 lab=vdd}
T {small} 160 4660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 4750 0 0 {name=MF2Gn1
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 4720 0 1 {name=l281 lab=slave2}
C {lab_pin.sym} 640 4750 0 0 {name=l282 lab=bit1}
C {lab_pin.sym} 680 4780 0 1 {name=l283 lab=mf2g_n}
C {lab_pin.sym} 680 4750 0 1 {name=l284 lab=vss}
T {small} 720 4660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 4750 0 0 {name=MF2Gn2
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 4720 0 1 {name=l285 lab=mf2g_n}
C {lab_pin.sym} 1200 4750 0 0 {name=l286 lab=bit2}
C {lab_pin.sym} 1240 4780 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 1240 4750 0 1 {name=l288 lab=vss}
T {small} 1280 4660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 4750 0 0 {name=MF2Op
l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 4720 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 1760 4750 0 0 {name=l290 lab=slave2}
C {lab_pin.sym} 1800 4780 0 1 {name=l291 lab=state2}
C {lab_pin.sym} 1800 4750 0 1 {name=l292 lab=vdd}
T {state buffer, drives the wire to the logic} 1840 4660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 4750 0 0 {name=MF2On
l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 4720 0 1 {name=l293 lab=state2}
C {lab_pin.sym} 2320 4750 0 0 {name=l294 lab=slave2}
C {lab_pin.sym} 2360 4780 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 2360 4750 0 1 {name=l296 lab=vss}
T {with MF2Op} 2400 4660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 5010 0 0 {name=MF3Ip
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 4980 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 80 5010 0 0 {name=l298 lab=bit2}
C {lab_pin.sym} 120 5040 0 1 {name=l299 lab=clock3_b}
C {lab_pin.sym} 120 5010 0 1 {name=l300 lab=vdd}
T {small, 800 MHz at most} 160 4920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 5010 0 0 {name=MF3In
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 4980 0 1 {name=l301 lab=clock3_b}
C {lab_pin.sym} 640 5010 0 0 {name=l302 lab=bit2}
C {lab_pin.sym} 680 5040 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 680 5010 0 1 {name=l304 lab=vss}
T {with MF3Ip} 720 4920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 5010 0 0 {name=MF3Mn
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 4980 0 1 {name=l305 lab=slave3}
C {lab_pin.sym} 1200 5010 0 0 {name=l306 lab=bit2}
C {lab_pin.sym} 1240 5040 0 1 {name=l307 lab=master3}
C {lab_pin.sym} 1240 5010 0 1 {name=l308 lab=vss}
T {master, open while the clock is high} 1280 4920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 5010 0 0 {name=MF3Mp
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 4980 0 1 {name=l309 lab=master3}
C {lab_pin.sym} 1760 5010 0 0 {name=l310 lab=clock3_b}
C {lab_pin.sym} 1800 5040 0 1 {name=l311 lab=slave3}
C {lab_pin.sym} 1800 5010 0 1 {name=l312 lab=vdd}
T {small} 1840 4920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 5010 0 0 {name=MF3Ap
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 4980 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 2320 5010 0 0 {name=l314 lab=master3}
C {lab_pin.sym} 2360 5040 0 1 {name=l315 lab=master3_b}
C {lab_pin.sym} 2360 5010 0 1 {name=l316 lab=vdd}
T {small} 2400 4920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 5270 0 0 {name=MF3An
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 5240 0 1 {name=l317 lab=master3_b}
C {lab_pin.sym} 80 5270 0 0 {name=l318 lab=master3}
C {lab_pin.sym} 120 5300 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 120 5270 0 1 {name=l320 lab=vss}
T {with MF3Ap} 160 5180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 5270 0 0 {name=MF3Fp1
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 5240 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 640 5270 0 0 {name=l322 lab=master3_b}
C {lab_pin.sym} 680 5300 0 1 {name=l323 lab=mf3f_p}
C {lab_pin.sym} 680 5270 0 1 {name=l324 lab=vdd}
T {master hold, small} 720 5180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 5270 0 0 {name=MF3Fp2
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 5240 0 1 {name=l325 lab=mf3f_p}
C {lab_pin.sym} 1200 5270 0 0 {name=l326 lab=bit2}
C {lab_pin.sym} 1240 5300 0 1 {name=l327 lab=master3}
C {lab_pin.sym} 1240 5270 0 1 {name=l328 lab=vdd}
T {small} 1280 5180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 5270 0 0 {name=MF3Fn1
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 5240 0 1 {name=l329 lab=master3}
C {lab_pin.sym} 1760 5270 0 0 {name=l330 lab=clock3_b}
C {lab_pin.sym} 1800 5300 0 1 {name=l331 lab=mf3f_n}
C {lab_pin.sym} 1800 5270 0 1 {name=l332 lab=vss}
T {small} 1840 5180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 5270 0 0 {name=MF3Fn2
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 5240 0 1 {name=l333 lab=mf3f_n}
C {lab_pin.sym} 2320 5270 0 0 {name=l334 lab=master3_b}
C {lab_pin.sym} 2360 5300 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 2360 5270 0 1 {name=l336 lab=vss}
T {small} 2400 5180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 5530 0 0 {name=MF3Sn
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 5500 0 1 {name=l337 lab=master3_b}
C {lab_pin.sym} 80 5530 0 0 {name=l338 lab=clock3_b}
C {lab_pin.sym} 120 5560 0 1 {name=l339 lab=slave3}
C {lab_pin.sym} 120 5530 0 1 {name=l340 lab=vss}
T {slave, open while the clock is low} 160 5440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 5530 0 0 {name=MF3Sp
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 5500 0 1 {name=l341 lab=slave3}
C {lab_pin.sym} 640 5530 0 0 {name=l342 lab=bit2}
C {lab_pin.sym} 680 5560 0 1 {name=l343 lab=master3_b}
C {lab_pin.sym} 680 5530 0 1 {name=l344 lab=vdd}
T {small} 720 5440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 5530 0 0 {name=MF3Bp
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 5500 0 1 {name=l345 lab=vdd}
C {lab_pin.sym} 1200 5530 0 0 {name=l346 lab=slave3}
C {lab_pin.sym} 1240 5560 0 1 {name=l347 lab=bit3}
C {lab_pin.sym} 1240 5530 0 1 {name=l348 lab=vdd}
T {small} 1280 5440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 5530 0 0 {name=MF3Bn
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 5500 0 1 {name=l349 lab=bit3}
C {lab_pin.sym} 1760 5530 0 0 {name=l350 lab=slave3}
C {lab_pin.sym} 1800 5560 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 1800 5530 0 1 {name=l352 lab=vss}
T {with MF3Bp} 1840 5440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 5530 0 0 {name=MF3Gp1
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 5500 0 1 {name=l353 lab=vdd}
C {lab_pin.sym} 2320 5530 0 0 {name=l354 lab=bit3}
C {lab_pin.sym} 2360 5560 0 1 {name=l355 lab=mf3g_p}
C {lab_pin.sym} 2360 5530 0 1 {name=l356 lab=vdd}
T {slave hold, small} 2400 5440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 5790 0 0 {name=MF3Gp2
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 5760 0 1 {name=l357 lab=mf3g_p}
C {lab_pin.sym} 80 5790 0 0 {name=l358 lab=clock3_b}
C {lab_pin.sym} 120 5820 0 1 {name=l359 lab=slave3}
C {lab_pin.sym} 120 5790 0 1 {name=l360 lab=vdd}
T {small} 160 5700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 5790 0 0 {name=MF3Gn1
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 5760 0 1 {name=l361 lab=slave3}
C {lab_pin.sym} 640 5790 0 0 {name=l362 lab=bit2}
C {lab_pin.sym} 680 5820 0 1 {name=l363 lab=mf3g_n}
C {lab_pin.sym} 680 5790 0 1 {name=l364 lab=vss}
T {small} 720 5700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 5790 0 0 {name=MF3Gn2
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 5760 0 1 {name=l365 lab=mf3g_n}
C {lab_pin.sym} 1200 5790 0 0 {name=l366 lab=bit3}
C {lab_pin.sym} 1240 5820 0 1 {name=l367 lab=vss}
C {lab_pin.sym} 1240 5790 0 1 {name=l368 lab=vss}
T {small} 1280 5700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 5790 0 0 {name=MF3Op
l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 5760 0 1 {name=l369 lab=vdd}
C {lab_pin.sym} 1760 5790 0 0 {name=l370 lab=slave3}
C {lab_pin.sym} 1800 5820 0 1 {name=l371 lab=state3}
C {lab_pin.sym} 1800 5790 0 1 {name=l372 lab=vdd}
T {state buffer, drives the wire to the logic} 1840 5700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 5790 0 0 {name=MF3On
l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 5760 0 1 {name=l373 lab=state3}
C {lab_pin.sym} 2320 5790 0 0 {name=l374 lab=slave3}
C {lab_pin.sym} 2360 5820 0 1 {name=l375 lab=vss}
C {lab_pin.sym} 2360 5790 0 1 {name=l376 lab=vss}
T {with MF3Op} 2400 5700 0 0 0.2 0.2 {}
T {TERMINAL COUNT AND RETIMING} 0 6150 0 0 0.4 0.4 {}
T {The retiming flop runs on the gated clock and samples state 15, so divided rises
on the edge that wraps the state, and never while the gate is shut.} 0 6230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 6460 0 0 {name=MC1
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 6430 0 1 {name=l377 lab=vdd}
C {lab_pin.sym} 80 6460 0 0 {name=l378 lab=bit1}
C {lab_pin.sym} 120 6490 0 1 {name=l379 lab=upper_b}
C {lab_pin.sym} 120 6460 0 1 {name=l380 lab=vdd}
T {settles a cycle ahead, small} 160 6370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 6460 0 0 {name=MC2
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 6430 0 1 {name=l381 lab=vdd}
C {lab_pin.sym} 640 6460 0 0 {name=l382 lab=bit2}
C {lab_pin.sym} 680 6490 0 1 {name=l383 lab=upper_b}
C {lab_pin.sym} 680 6460 0 1 {name=l384 lab=vdd}
T {small} 720 6370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 6460 0 0 {name=MC3
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 6430 0 1 {name=l385 lab=vdd}
C {lab_pin.sym} 1200 6460 0 0 {name=l386 lab=bit3}
C {lab_pin.sym} 1240 6490 0 1 {name=l387 lab=upper_b}
C {lab_pin.sym} 1240 6460 0 1 {name=l388 lab=vdd}
T {small} 1280 6370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 6460 0 0 {name=MC4
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 6430 0 1 {name=l389 lab=upper_b}
C {lab_pin.sym} 1760 6460 0 0 {name=l390 lab=bit1}
C {lab_pin.sym} 1800 6490 0 1 {name=l391 lab=upper_m1}
C {lab_pin.sym} 1800 6460 0 1 {name=l392 lab=vss}
T {small} 1840 6370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 6460 0 0 {name=MC5
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 6430 0 1 {name=l393 lab=upper_m1}
C {lab_pin.sym} 2320 6460 0 0 {name=l394 lab=bit2}
C {lab_pin.sym} 2360 6490 0 1 {name=l395 lab=upper_m2}
C {lab_pin.sym} 2360 6460 0 1 {name=l396 lab=vss}
T {small} 2400 6370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 6720 0 0 {name=MC6
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 6690 0 1 {name=l397 lab=upper_m2}
C {lab_pin.sym} 80 6720 0 0 {name=l398 lab=bit3}
C {lab_pin.sym} 120 6750 0 1 {name=l399 lab=vss}
C {lab_pin.sym} 120 6720 0 1 {name=l400 lab=vss}
T {small} 160 6630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 6720 0 0 {name=MC7p
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 6690 0 1 {name=l401 lab=vdd}
C {lab_pin.sym} 640 6720 0 0 {name=l402 lab=upper_b}
C {lab_pin.sym} 680 6750 0 1 {name=l403 lab=upper}
C {lab_pin.sym} 680 6720 0 1 {name=l404 lab=vdd}
T {small} 720 6630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 6720 0 0 {name=MC7n
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 6690 0 1 {name=l405 lab=upper}
C {lab_pin.sym} 1200 6720 0 0 {name=l406 lab=upper_b}
C {lab_pin.sym} 1240 6750 0 1 {name=l407 lab=vss}
C {lab_pin.sym} 1240 6720 0 1 {name=l408 lab=vss}
T {with MC7p} 1280 6630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 6720 0 0 {name=MC9
l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 6690 0 1 {name=l409 lab=vdd}
C {lab_pin.sym} 1760 6720 0 0 {name=l410 lab=bit0}
C {lab_pin.sym} 1800 6750 0 1 {name=l411 lab=terminal_b}
C {lab_pin.sym} 1800 6720 0 1 {name=l412 lab=vdd}
T {bit 0 arrives last, one cycle to set up} 1840 6630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 6720 0 0 {name=MC10
l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 6690 0 1 {name=l413 lab=vdd}
C {lab_pin.sym} 2320 6720 0 0 {name=l414 lab=upper}
C {lab_pin.sym} 2360 6750 0 1 {name=l415 lab=terminal_b}
C {lab_pin.sym} 2360 6720 0 1 {name=l416 lab=vdd}
T {as MC9} 2400 6630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 6980 0 0 {name=MC11
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 6950 0 1 {name=l417 lab=terminal_b}
C {lab_pin.sym} 80 6980 0 0 {name=l418 lab=bit0}
C {lab_pin.sym} 120 7010 0 1 {name=l419 lab=terminal_m}
C {lab_pin.sym} 120 6980 0 1 {name=l420 lab=vss}
T {as MC9} 160 6890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 6980 0 0 {name=MC12
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 6950 0 1 {name=l421 lab=terminal_m}
C {lab_pin.sym} 640 6980 0 0 {name=l422 lab=upper}
C {lab_pin.sym} 680 7010 0 1 {name=l423 lab=vss}
C {lab_pin.sym} 680 6980 0 1 {name=l424 lab=vss}
T {as MC9} 720 6890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 6980 0 0 {name=MC13p
l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 6950 0 1 {name=l425 lab=vdd}
C {lab_pin.sym} 1200 6980 0 0 {name=l426 lab=terminal_b}
C {lab_pin.sym} 1240 7010 0 1 {name=l427 lab=terminal}
C {lab_pin.sym} 1240 6980 0 1 {name=l428 lab=vdd}
T {as MC9} 1280 6890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 6980 0 0 {name=MC13n
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 6950 0 1 {name=l429 lab=terminal}
C {lab_pin.sym} 1760 6980 0 0 {name=l430 lab=terminal_b}
C {lab_pin.sym} 1800 7010 0 1 {name=l431 lab=vss}
C {lab_pin.sym} 1800 6980 0 1 {name=l432 lab=vss}
T {with MC13p} 1840 6890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 6980 0 0 {name=MR1
l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 6950 0 1 {name=l433 lab=vdd}
C {lab_pin.sym} 2320 6980 0 0 {name=l434 lab=terminal}
C {lab_pin.sym} 2360 7010 0 1 {name=l435 lab=mr_a}
C {lab_pin.sym} 2360 6980 0 1 {name=l436 lab=vdd}
T {as the first stage} 2400 6890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 7240 0 0 {name=MR2
l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 7210 0 1 {name=l437 lab=mr_a}
C {lab_pin.sym} 80 7240 0 0 {name=l438 lab=gated}
C {lab_pin.sym} 120 7270 0 1 {name=l439 lab=mr_x}
C {lab_pin.sym} 120 7240 0 1 {name=l440 lab=vdd}
T {as MR1} 160 7150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 7240 0 0 {name=MR3
l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 7210 0 1 {name=l441 lab=mr_x}
C {lab_pin.sym} 640 7240 0 0 {name=l442 lab=terminal}
C {lab_pin.sym} 680 7270 0 1 {name=l443 lab=vss}
C {lab_pin.sym} 680 7240 0 1 {name=l444 lab=vss}
T {as the first stage} 720 7150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 7240 0 0 {name=MR4
l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 7210 0 1 {name=l445 lab=vdd}
C {lab_pin.sym} 1200 7240 0 0 {name=l446 lab=gated}
C {lab_pin.sym} 1240 7270 0 1 {name=l447 lab=mr_y}
C {lab_pin.sym} 1240 7240 0 1 {name=l448 lab=vdd}
T {precharge} 1280 7150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 7240 0 0 {name=MR5
l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 7210 0 1 {name=l449 lab=mr_y}
C {lab_pin.sym} 1760 7240 0 0 {name=l450 lab=mr_x}
C {lab_pin.sym} 1800 7270 0 1 {name=l451 lab=mr_b}
C {lab_pin.sym} 1800 7240 0 1 {name=l452 lab=vss}
T {as MR3} 1840 7150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 7240 0 0 {name=MR6
l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 7210 0 1 {name=l453 lab=mr_b}
C {lab_pin.sym} 2320 7240 0 0 {name=l454 lab=gated}
C {lab_pin.sym} 2360 7270 0 1 {name=l455 lab=vss}
C {lab_pin.sym} 2360 7240 0 1 {name=l456 lab=vss}
T {as MR3} 2400 7150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 7500 0 0 {name=MR7
l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 7470 0 1 {name=l457 lab=vdd}
C {lab_pin.sym} 80 7500 0 0 {name=l458 lab=mr_y}
C {lab_pin.sym} 120 7530 0 1 {name=l459 lab=retime_qb}
C {lab_pin.sym} 120 7500 0 1 {name=l460 lab=vdd}
T {drives the output driver} 160 7410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 7500 0 0 {name=MR8
l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 7470 0 1 {name=l461 lab=retime_qb}
C {lab_pin.sym} 640 7500 0 0 {name=l462 lab=mr_y}
C {lab_pin.sym} 680 7530 0 1 {name=l463 lab=mr_c}
C {lab_pin.sym} 680 7500 0 1 {name=l464 lab=vss}
T {as MR7} 720 7410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 7500 0 0 {name=MR9
l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 7470 0 1 {name=l465 lab=mr_c}
C {lab_pin.sym} 1200 7500 0 0 {name=l466 lab=gated}
C {lab_pin.sym} 1240 7530 0 1 {name=l467 lab=vss}
C {lab_pin.sym} 1240 7500 0 1 {name=l468 lab=vss}
T {as MR8} 1280 7410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 7500 0 0 {name=MR10
l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 7470 0 1 {name=l469 lab=mr_y}
C {lab_pin.sym} 1760 7500 0 0 {name=l470 lab=vss}
C {lab_pin.sym} 1800 7530 0 1 {name=l471 lab=vss}
C {lab_pin.sym} 1800 7500 0 1 {name=l472 lab=vss}
T {dummy of the replica's clear device} 1840 7410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 7500 0 0 {name=MR11p
l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 7470 0 1 {name=l473 lab=vdd}
C {lab_pin.sym} 2320 7500 0 0 {name=l474 lab=retime_qb}
C {lab_pin.sym} 2360 7530 0 1 {name=l475 lab=divided}
C {lab_pin.sym} 2360 7500 0 1 {name=l476 lab=vdd}
T {drives the pfd and the logic's clock buffer} 2400 7410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 7760 0 0 {name=MR11n
l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 7730 0 1 {name=l477 lab=divided}
C {lab_pin.sym} 80 7760 0 0 {name=l478 lab=retime_qb}
C {lab_pin.sym} 120 7790 0 1 {name=l479 lab=vss}
C {lab_pin.sym} 120 7760 0 1 {name=l480 lab=vss}
T {with MR11p} 160 7670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 660 7760 0 0 {name=C3
model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 660 7730 0 0 {name=l481 lab=divided}
C {lab_pin.sym} 660 7790 0 0 {name=l482 lab=vss}
T {output wire} 720 7670 0 0 0.2 0.2 {}
