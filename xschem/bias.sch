v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -950 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -900 0 0 {name=p3 lab=enable}
C {opin.sym} -400 -850 0 0 {name=p4 lab=vmid}
C {opin.sym} -400 -800 0 0 {name=p5 lab=vcm}
C {opin.sym} -400 -750 0 0 {name=p6 lab=ibias_vco}
C {opin.sym} -400 -700 0 0 {name=p7 lab=ibias_sb}
C {opin.sym} -400 -650 0 0 {name=p8 lab=ibias_sbr}
C {opin.sym} -400 -600 0 0 {name=p9 lab=ibias_sspd}
C {opin.sym} -400 -550 0 0 {name=p10 lab=ibias_div}
C {opin.sym} -400 -500 0 0 {name=p11 lab=ibias_c2c}
C {opin.sym} -400 -450 0 0 {name=p12 lab=ibias_ref}
C {opin.sym} -400 -400 0 0 {name=p13 lab=ibias_fll}
C {opin.sym} -400 -350 0 0 {name=p14 lab=ibias_out}
T {ENABLE INVERTER} 0 -1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1000 0 0 {name=M20 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -1000 0 0 {name=l2 lab=enable}
C {lab_pin.sym} 20 -970 0 0 {name=l3 lab=enable_n}
C {lab_pin.sym} 20 -1000 0 0 {name=l4 lab=vdd}
T {minimum logic inverter, drives gates only} 50 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -850 0 0 {name=M21 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -880 0 0 {name=l5 lab=enable_n}
C {lab_pin.sym} -20 -850 0 0 {name=l6 lab=enable}
C {lab_pin.sym} 20 -820 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -850 0 0 {name=l8 lab=vss}
T {minimum logic inverter} 50 -870 0 0 0.2 0.2 {}
T {CONSTANT-GM CORE} 0 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=M3 w=2.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l10 lab=pgate}
C {lab_pin.sym} 20 -570 0 0 {name=l11 lab=leg_left}
C {lab_pin.sym} 20 -600 0 0 {name=l12 lab=vdd}
T {one tenth of an output leg, same density} 50 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -450 0 0 {name=M3C w=10u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -480 0 0 {name=l13 lab=leg_left}
C {lab_pin.sym} -20 -450 0 0 {name=l14 lab=pcasc}
C {lab_pin.sym} 20 -420 0 0 {name=l15 lab=ngate}
C {lab_pin.sym} 20 -450 0 0 {name=l16 lab=vdd}
T {one tenth of an output cascode} 50 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M1 w=10u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l17 lab=ngate}
C {lab_pin.sym} -20 -300 0 0 {name=l18 lab=ngate}
C {lab_pin.sym} 20 -270 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 -300 0 0 {name=l20 lab=vss}
T {W/L 10 keeps 5 uA near weak inversion, L=1u against DIBL} 50 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=M4 w=2.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 580 -600 0 0 {name=l22 lab=pgate}
C {lab_pin.sym} 620 -570 0 0 {name=l23 lab=leg_right}
C {lab_pin.sym} 620 -600 0 0 {name=l24 lab=vdd}
T {matches M3} 650 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -450 0 0 {name=M4C w=10u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -480 0 0 {name=l25 lab=leg_right}
C {lab_pin.sym} 580 -450 0 0 {name=l26 lab=pcasc}
C {lab_pin.sym} 620 -420 0 0 {name=l27 lab=pgate}
C {lab_pin.sym} 620 -450 0 0 {name=l28 lab=vdd}
T {matches M3C} 650 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -320 0 0 {name=R2 w=1u l=34.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -350 0 0 {name=l29 lab=pgate}
C {lab_pin.sym} 600 -290 0 0 {name=l30 lab=pcasc}
T {9k: pcasc 45 mV under pgate leaves 0.14 V on the mirror legs} 650 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -180 0 0 {name=M2 w=80u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -210 0 0 {name=l31 lab=pcasc}
C {lab_pin.sym} 580 -180 0 0 {name=l32 lab=ngate}
C {lab_pin.sym} 620 -150 0 0 {name=l33 lab=degen}
C {lab_pin.sym} 620 -180 0 0 {name=l34 lab=vss}
T {8 x M1: drop across R1 is n VT ln 8} 650 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -60 0 0 {name=R1 w=1u l=62u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -90 0 0 {name=l35 lab=degen}
C {lab_pin.sym} 600 -30 0 0 {name=l36 lab=vss}
T {16k: 5 uA in the core, 50 uA a leg} 650 -80 0 0 0.2 0.2 {}
T {START-UP AND SHUT-DOWN} 1200 -1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1000 0 0 {name=M10 w=0.5u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -1030 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1180 -1000 0 0 {name=l38 lab=enable_n}
C {lab_pin.sym} 1220 -970 0 0 {name=l39 lab=kick}
C {lab_pin.sym} 1220 -1000 0 0 {name=l40 lab=vdd}
T {weak pull-up, a small fraction of what M11 sinks} 1250 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -850 0 0 {name=M11 w=10u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -880 0 0 {name=l41 lab=kick}
C {lab_pin.sym} 1180 -850 0 0 {name=l42 lab=ngate}
C {lab_pin.sym} 1220 -820 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1220 -850 0 0 {name=l44 lab=vss}
T {copy of M1: pulls kick low once the core runs} 1250 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -700 0 0 {name=M12 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -730 0 0 {name=l45 lab=pgate}
C {lab_pin.sym} 1180 -700 0 0 {name=l46 lab=kick}
C {lab_pin.sym} 1220 -670 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1220 -700 0 0 {name=l48 lab=vss}
T {pulls pgate down while the core is dead} 1250 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -550 0 0 {name=M13 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -580 0 0 {name=l49 lab=kick}
C {lab_pin.sym} 1180 -550 0 0 {name=l50 lab=enable_n}
C {lab_pin.sym} 1220 -520 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1220 -550 0 0 {name=l52 lab=vss}
T {holds kick low while disabled} 1250 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=M14 w=1u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l54 lab=enable}
C {lab_pin.sym} 1220 -370 0 0 {name=l55 lab=pgate}
C {lab_pin.sym} 1220 -400 0 0 {name=l56 lab=vdd}
T {off: mirror gate to vdd} 1250 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -250 0 0 {name=M15 w=1u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1180 -250 0 0 {name=l58 lab=enable}
C {lab_pin.sym} 1220 -220 0 0 {name=l59 lab=pcasc}
C {lab_pin.sym} 1220 -250 0 0 {name=l60 lab=vdd}
T {off: cascode gate to vdd} 1250 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=M16 w=1u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l61 lab=ngate}
C {lab_pin.sym} 1180 -100 0 0 {name=l62 lab=enable_n}
C {lab_pin.sym} 1220 -70 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 -100 0 0 {name=l64 lab=vss}
T {off: core gate to vss} 1250 -120 0 0 0.2 0.2 {}
T {OUTPUT LEGS} 0 100 0 0 0.2 0.2 {}
T {W/L 50 runs in moderate inversion, so 0.14 V across the bottom device is enough} 0 130 0 0 0.2 0.2 {}
T {W/L 200 cascodes hold the current within 2.5 % from 0.4 to 0.9 V} 0 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M30 w=25u l=0.5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l66 lab=pgate}
C {lab_pin.sym} 20 330 0 0 {name=l67 lab=drain_vco}
C {lab_pin.sym} 20 300 0 0 {name=l68 lab=vdd}
T {10 x M3} 50 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=M31 w=100u l=0.5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l69 lab=drain_vco}
C {lab_pin.sym} -20 450 0 0 {name=l70 lab=pcasc}
C {lab_pin.sym} 20 480 0 0 {name=l71 lab=ibias_vco}
C {lab_pin.sym} 20 450 0 0 {name=l72 lab=vdd}
T {10 x M3C} 50 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M32 w=25u l=0.5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 580 300 0 0 {name=l74 lab=pgate}
C {lab_pin.sym} 620 330 0 0 {name=l75 lab=drain_sb}
C {lab_pin.sym} 620 300 0 0 {name=l76 lab=vdd}
T {10 x M3} 650 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 450 0 0 {name=M33 w=100u l=0.5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 0 {name=l77 lab=drain_sb}
C {lab_pin.sym} 580 450 0 0 {name=l78 lab=pcasc}
C {lab_pin.sym} 620 480 0 0 {name=l79 lab=ibias_sb}
C {lab_pin.sym} 620 450 0 0 {name=l80 lab=vdd}
T {10 x M3C} 650 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M34 w=25u l=0.5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l82 lab=pgate}
C {lab_pin.sym} 1220 330 0 0 {name=l83 lab=drain_sbr}
C {lab_pin.sym} 1220 300 0 0 {name=l84 lab=vdd}
T {10 x M3} 1250 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 450 0 0 {name=M35 w=100u l=0.5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 420 0 0 {name=l85 lab=drain_sbr}
C {lab_pin.sym} 1180 450 0 0 {name=l86 lab=pcasc}
C {lab_pin.sym} 1220 480 0 0 {name=l87 lab=ibias_sbr}
C {lab_pin.sym} 1220 450 0 0 {name=l88 lab=vdd}
T {10 x M3C} 1250 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 650 0 0 {name=M36 w=25u l=0.5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} -20 650 0 0 {name=l90 lab=pgate}
C {lab_pin.sym} 20 680 0 0 {name=l91 lab=drain_sspd}
C {lab_pin.sym} 20 650 0 0 {name=l92 lab=vdd}
T {10 x M3} 50 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M37 w=100u l=0.5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l93 lab=drain_sspd}
C {lab_pin.sym} -20 800 0 0 {name=l94 lab=pcasc}
C {lab_pin.sym} 20 830 0 0 {name=l95 lab=ibias_sspd}
C {lab_pin.sym} 20 800 0 0 {name=l96 lab=vdd}
T {10 x M3C} 50 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 650 0 0 {name=M38 w=25u l=0.5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 620 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 580 650 0 0 {name=l98 lab=pgate}
C {lab_pin.sym} 620 680 0 0 {name=l99 lab=drain_div}
C {lab_pin.sym} 620 650 0 0 {name=l100 lab=vdd}
T {10 x M3} 650 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=M39 w=100u l=0.5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l101 lab=drain_div}
C {lab_pin.sym} 580 800 0 0 {name=l102 lab=pcasc}
C {lab_pin.sym} 620 830 0 0 {name=l103 lab=ibias_div}
C {lab_pin.sym} 620 800 0 0 {name=l104 lab=vdd}
T {10 x M3C} 650 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 650 0 0 {name=M40 w=25u l=0.5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 620 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1180 650 0 0 {name=l106 lab=pgate}
C {lab_pin.sym} 1220 680 0 0 {name=l107 lab=drain_c2c}
C {lab_pin.sym} 1220 650 0 0 {name=l108 lab=vdd}
T {10 x M3} 1250 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=M41 w=100u l=0.5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l109 lab=drain_c2c}
C {lab_pin.sym} 1180 800 0 0 {name=l110 lab=pcasc}
C {lab_pin.sym} 1220 830 0 0 {name=l111 lab=ibias_c2c}
C {lab_pin.sym} 1220 800 0 0 {name=l112 lab=vdd}
T {10 x M3C} 1250 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M42 w=25u l=0.5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l114 lab=pgate}
C {lab_pin.sym} 20 1030 0 0 {name=l115 lab=drain_ref}
C {lab_pin.sym} 20 1000 0 0 {name=l116 lab=vdd}
T {10 x M3} 50 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1150 0 0 {name=M43 w=100u l=0.5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1120 0 0 {name=l117 lab=drain_ref}
C {lab_pin.sym} -20 1150 0 0 {name=l118 lab=pcasc}
C {lab_pin.sym} 20 1180 0 0 {name=l119 lab=ibias_ref}
C {lab_pin.sym} 20 1150 0 0 {name=l120 lab=vdd}
T {10 x M3C} 50 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=M44 w=25u l=0.5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 580 1000 0 0 {name=l122 lab=pgate}
C {lab_pin.sym} 620 1030 0 0 {name=l123 lab=drain_fll}
C {lab_pin.sym} 620 1000 0 0 {name=l124 lab=vdd}
T {10 x M3} 650 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1150 0 0 {name=M45 w=100u l=0.5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1120 0 0 {name=l125 lab=drain_fll}
C {lab_pin.sym} 580 1150 0 0 {name=l126 lab=pcasc}
C {lab_pin.sym} 620 1180 0 0 {name=l127 lab=ibias_fll}
C {lab_pin.sym} 620 1150 0 0 {name=l128 lab=vdd}
T {10 x M3C} 650 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=M46 w=25u l=0.5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 1180 1000 0 0 {name=l130 lab=pgate}
C {lab_pin.sym} 1220 1030 0 0 {name=l131 lab=drain_out}
C {lab_pin.sym} 1220 1000 0 0 {name=l132 lab=vdd}
T {10 x M3} 1250 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1150 0 0 {name=M47 w=100u l=0.5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1120 0 0 {name=l133 lab=drain_out}
C {lab_pin.sym} 1180 1150 0 0 {name=l134 lab=pcasc}
C {lab_pin.sym} 1220 1180 0 0 {name=l135 lab=ibias_out}
C {lab_pin.sym} 1220 1150 0 0 {name=l136 lab=vdd}
T {10 x M3C} 1250 1130 0 0 0.2 0.2 {}
T {REFERENCE VOLTAGES} 1800 -1100 0 0 0.2 0.2 {}
T {one string of six 10k units, always on, so vmid holds the loop filter during reset} 1800 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -950 0 0 {name=R10 w=1u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -980 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1800 -920 0 0 {name=l138 lab=tap1}
T {10k unit, vmid sees 15k, vcm 13k} 1850 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -800 0 0 {name=R11 w=1u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -830 0 0 {name=l139 lab=tap1}
C {lab_pin.sym} 1800 -770 0 0 {name=l140 lab=tap2}
T {10k unit} 1850 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -650 0 0 {name=R12 w=1u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -680 0 0 {name=l141 lab=tap2}
C {lab_pin.sym} 1800 -620 0 0 {name=l142 lab=vmid}
T {10k unit} 1850 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -500 0 0 {name=R13 w=1u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -530 0 0 {name=l143 lab=vmid}
C {lab_pin.sym} 1800 -470 0 0 {name=l144 lab=vcm}
T {10k unit} 1850 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -350 0 0 {name=R14 w=1u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -380 0 0 {name=l145 lab=vcm}
C {lab_pin.sym} 1800 -320 0 0 {name=l146 lab=tap5}
T {10k unit} 1850 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -200 0 0 {name=R15 w=1u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -230 0 0 {name=l147 lab=tap5}
C {lab_pin.sym} 1800 -170 0 0 {name=l148 lab=vss}
T {10k unit} 1850 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 -800 0 0 {name=C1 w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2300 -830 0 0 {name=l149 lab=vmid}
C {lab_pin.sym} 2300 -770 0 0 {name=l150 lab=vss}
T {1 pF holds vmid against kickback} 2350 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 -600 0 0 {name=C2 w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2300 -630 0 0 {name=l151 lab=vcm}
C {lab_pin.sym} 2300 -570 0 0 {name=l152 lab=vss}
T {1 pF holds vcm against kickback} 2350 -620 0 0 0.2 0.2 {}
T {WIRE LOADS} 1800 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=C10 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l153 lab=pgate}
C {lab_pin.sym} 1800 30 0 0 {name=l154 lab=vss}
T {estimated} 1850 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=C11 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l155 lab=pcasc}
C {lab_pin.sym} 2000 30 0 0 {name=l156 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 0 0 0 {name=C12 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l157 lab=vmid}
C {lab_pin.sym} 2200 30 0 0 {name=l158 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 0 0 0 {name=C13 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l159 lab=vcm}
C {lab_pin.sym} 2400 30 0 0 {name=l160 lab=vss}
