v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} 160 -200 0 0 {name=p2 lab=vss}
C {ipin.sym} 320 -200 0 0 {name=p3 lab=ref_in}
C {opin.sym} 480 -200 0 0 {name=p4 lab=sample_clock}
C {opin.sym} 640 -200 0 0 {name=p5 lab=pfd_reference}
C {ipin.sym} 800 -200 0 0 {name=p6 lab=ibias}
T {SHARPENER} 0 60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 270 0 0 {name=MS1p
l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 240 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 270 0 0 {name=l2 lab=ref_in}
C {lab_pin.sym} 120 300 0 1 {name=l3 lab=sharp1}
C {lab_pin.sym} 120 270 0 1 {name=l4 lab=vdd}
T {small load on ref_in} 160 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 270 0 0 {name=MS1n
l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 240 0 1 {name=l5 lab=sharp1}
C {lab_pin.sym} 640 270 0 0 {name=l6 lab=ref_in}
C {lab_pin.sym} 680 300 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 680 270 0 1 {name=l8 lab=vss}
T {with MS1p} 720 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 270 0 0 {name=MS2p
l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 240 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1200 270 0 0 {name=l10 lab=sharp1}
C {lab_pin.sym} 1240 300 0 1 {name=l11 lab=sharp2}
C {lab_pin.sym} 1240 270 0 1 {name=l12 lab=vdd}
T {taper, the device of the sampling edge is the wide one} 1280 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 270 0 0 {name=MS2n
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 240 0 1 {name=l13 lab=sharp2}
C {lab_pin.sym} 1760 270 0 0 {name=l14 lab=sharp1}
C {lab_pin.sym} 1800 300 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1800 270 0 1 {name=l16 lab=vss}
T {with MS2p} 1840 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 270 0 0 {name=MS3p
l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 240 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 2320 270 0 0 {name=l18 lab=sharp2}
C {lab_pin.sym} 2360 300 0 1 {name=l19 lab=sharp3}
C {lab_pin.sym} 2360 270 0 1 {name=l20 lab=vdd}
T {as MS2} 2400 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 530 0 0 {name=MS3n
l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 500 0 1 {name=l21 lab=sharp3}
C {lab_pin.sym} 80 530 0 0 {name=l22 lab=sharp2}
C {lab_pin.sym} 120 560 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 120 530 0 1 {name=l24 lab=vss}
T {with MS3p} 160 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 530 0 0 {name=MS4p
l=0.13u w=7.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 500 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 640 530 0 0 {name=l26 lab=sharp3}
C {lab_pin.sym} 680 560 0 1 {name=l27 lab=sharp4}
C {lab_pin.sym} 680 530 0 1 {name=l28 lab=vdd}
T {as MS2} 720 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 530 0 0 {name=MS4n
l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 500 0 1 {name=l29 lab=sharp4}
C {lab_pin.sym} 1200 530 0 0 {name=l30 lab=sharp3}
C {lab_pin.sym} 1240 560 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1240 530 0 1 {name=l32 lab=vss}
T {with MS4p} 1280 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 530 0 0 {name=MS5p
l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 500 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1760 530 0 0 {name=l34 lab=sharp4}
C {lab_pin.sym} 1800 560 0 1 {name=l35 lab=sharp5}
C {lab_pin.sym} 1800 530 0 1 {name=l36 lab=vdd}
T {as MS2} 1840 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 530 0 0 {name=MS5n
l=0.13u w=12.0u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 500 0 1 {name=l37 lab=sharp5}
C {lab_pin.sym} 2320 530 0 0 {name=l38 lab=sharp4}
C {lab_pin.sym} 2360 560 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2360 530 0 1 {name=l40 lab=vss}
T {with MS5p} 2400 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 790 0 0 {name=MS6p
l=0.13u w=36.0u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 760 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 80 790 0 0 {name=l42 lab=sharp5}
C {lab_pin.sym} 120 820 0 1 {name=l43 lab=sharp6}
C {lab_pin.sym} 120 790 0 1 {name=l44 lab=vdd}
T {as MS2} 160 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 790 0 0 {name=MS6n
l=0.13u w=8.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 760 0 1 {name=l45 lab=sharp6}
C {lab_pin.sym} 640 790 0 0 {name=l46 lab=sharp5}
C {lab_pin.sym} 680 820 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 680 790 0 1 {name=l48 lab=vss}
T {with MS6p} 720 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 790 0 0 {name=MS7p
l=0.13u w=12.0u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 760 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1200 790 0 0 {name=l50 lab=sharp6}
C {lab_pin.sym} 1240 820 0 1 {name=l51 lab=sample_clock}
C {lab_pin.sym} 1240 790 0 1 {name=l52 lab=vdd}
T {falls in under 30 ps into 60 fF at the slow corner} 1280 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 790 0 0 {name=MS7n
l=0.13u w=30.0u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 760 0 1 {name=l53 lab=sample_clock}
C {lab_pin.sym} 1760 790 0 0 {name=l54 lab=sharp6}
C {lab_pin.sym} 1800 820 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1800 790 0 1 {name=l56 lab=vss}
T {with MS7p} 1840 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2340 790 0 0 {name=C1
model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2340 760 0 0 {name=l57 lab=sample_clock}
C {lab_pin.sym} 2340 820 0 0 {name=l58 lab=vss}
T {sample clock wire} 2400 700 0 0 0.2 0.2 {}
T {REPLICA CLOCK} 0 1150 0 0 0.4 0.4 {}
T {Both clock gates swing between vdd/2 and vdd, so the crossing is at 3/4 vdd as in the divider.
The complement comes from the input of the last stage and leads by half its delay.} 0 1230 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 1460 0 0 {name=C2
model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 1430 0 0 {name=l59 lab=sample_clock}
C {lab_pin.sym} 100 1490 0 0 {name=l60 lab=replica_clock_n}
T {18 fF, matches R1 against R2 and the gate} 160 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 1460 0 0 {name=R1
w=0.5e-6 l=96.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 1430 0 0 {name=l61 lab=sample_clock}
C {lab_pin.sym} 660 1490 0 0 {name=l62 lab=replica_clock_n}
T {50 kohm, equal legs halve the swing} 720 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1220 1460 0 0 {name=C3
model=cap_cmim w=1.0e-6 l=1.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 1430 0 0 {name=l63 lab=replica_clock_n}
C {lab_pin.sym} 1220 1490 0 0 {name=l64 lab=vdd}
T {trim of the lower leg} 1280 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1780 1460 0 0 {name=R2
w=0.5e-6 l=96.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1780 1430 0 0 {name=l65 lab=replica_clock_n}
C {lab_pin.sym} 1780 1490 0 0 {name=l66 lab=vdd}
T {as R1} 1840 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2340 1460 0 0 {name=C11
model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2340 1430 0 0 {name=l67 lab=sharp6}
C {lab_pin.sym} 2340 1490 0 0 {name=l68 lab=replica_clock_p}
T {as C2} 2400 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 1720 0 0 {name=R3
w=0.5e-6 l=96.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1690 0 0 {name=l69 lab=sharp6}
C {lab_pin.sym} 100 1750 0 0 {name=l70 lab=replica_clock_p}
T {as R1} 160 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 660 1720 0 0 {name=C12
model=cap_cmim w=1.0e-6 l=1.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 660 1690 0 0 {name=l71 lab=replica_clock_p}
C {lab_pin.sym} 660 1750 0 0 {name=l72 lab=vdd}
T {as C3} 720 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1220 1720 0 0 {name=R4
w=0.5e-6 l=96.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 1690 0 0 {name=l73 lab=replica_clock_p}
C {lab_pin.sym} 1220 1750 0 0 {name=l74 lab=vdd}
T {as R1} 1280 1630 0 0 0.2 0.2 {}
T {REPLICA LATCH} 0 2080 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2290 0 0 {name=MA1
l=0.13u w=8.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2260 0 1 {name=l75 lab=replica_latch_n}
C {lab_pin.sym} 80 2290 0 0 {name=l76 lab=replica_data_p}
C {lab_pin.sym} 120 2320 0 1 {name=l77 lab=replica_a_data}
C {lab_pin.sym} 120 2290 0 1 {name=l78 lab=vss}
T {copy, sized as in the divider chain} 160 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2290 0 0 {name=MA2
l=0.13u w=8.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2260 0 1 {name=l79 lab=replica_latch_p}
C {lab_pin.sym} 640 2290 0 0 {name=l80 lab=replica_data_n}
C {lab_pin.sym} 680 2320 0 1 {name=l81 lab=replica_a_data}
C {lab_pin.sym} 680 2290 0 1 {name=l82 lab=vss}
T {copy, sized as in the divider chain} 720 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 2290 0 0 {name=MA3
l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 2260 0 1 {name=l83 lab=replica_latch_n}
C {lab_pin.sym} 1200 2290 0 0 {name=l84 lab=replica_latch_p}
C {lab_pin.sym} 1240 2320 0 1 {name=l85 lab=replica_a_hold}
C {lab_pin.sym} 1240 2290 0 1 {name=l86 lab=vss}
T {copy, sized as in the divider chain} 1280 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 2290 0 0 {name=MA4
l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 2260 0 1 {name=l87 lab=replica_latch_p}
C {lab_pin.sym} 1760 2290 0 0 {name=l88 lab=replica_latch_n}
C {lab_pin.sym} 1800 2320 0 1 {name=l89 lab=replica_a_hold}
C {lab_pin.sym} 1800 2290 0 1 {name=l90 lab=vss}
T {copy, sized as in the divider chain} 1840 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 2290 0 0 {name=MA5
l=0.13u w=8.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 2260 0 1 {name=l91 lab=replica_a_data}
C {lab_pin.sym} 2320 2290 0 0 {name=l92 lab=replica_clock_p}
C {lab_pin.sym} 2360 2320 0 1 {name=l93 lab=replica_a_tail}
C {lab_pin.sym} 2360 2290 0 1 {name=l94 lab=vss}
T {copy, sized as in the divider chain} 2400 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2550 0 0 {name=MA6
l=0.13u w=8.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2520 0 1 {name=l95 lab=replica_a_hold}
C {lab_pin.sym} 80 2550 0 0 {name=l96 lab=replica_clock_n}
C {lab_pin.sym} 120 2580 0 1 {name=l97 lab=replica_a_tail}
C {lab_pin.sym} 120 2550 0 1 {name=l98 lab=vss}
T {copy, sized as in the divider chain} 160 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2550 0 0 {name=MA7
l=0.3u w=18.0u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2520 0 1 {name=l99 lab=replica_a_tail}
C {lab_pin.sym} 640 2550 0 0 {name=l100 lab=ibias}
C {lab_pin.sym} 680 2580 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 680 2550 0 1 {name=l102 lab=vss}
T {copy, sized as in the divider chain} 720 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1220 2550 0 0 {name=RA1
w=1.0e-6 l=6.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 2520 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1220 2580 0 0 {name=l104 lab=replica_latch_p}
T {copy, sized as in the divider chain} 1280 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1780 2550 0 0 {name=RA2
w=1.0e-6 l=6.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1780 2520 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1780 2580 0 0 {name=l106 lab=replica_latch_n}
T {copy, sized as in the divider chain} 1840 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2340 2550 0 0 {name=C4
model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2340 2520 0 0 {name=l107 lab=replica_latch_p}
C {lab_pin.sym} 2340 2580 0 0 {name=l108 lab=vss}
T {wire as in the divider} 2400 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 2810 0 0 {name=C5
model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 100 2780 0 0 {name=l109 lab=replica_latch_n}
C {lab_pin.sym} 100 2840 0 0 {name=l110 lab=vss}
T {as C4} 160 2720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2810 0 0 {name=MD1
l=0.13u w=8.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2780 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 640 2810 0 0 {name=l112 lab=replica_latch_p}
C {lab_pin.sym} 680 2840 0 1 {name=l113 lab=replica_dummy}
C {lab_pin.sym} 680 2810 0 1 {name=l114 lab=vss}
T {data pair of latch Q as a load} 720 2720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 2810 0 0 {name=MD2
l=0.13u w=8.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 2780 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1200 2810 0 0 {name=l116 lab=replica_latch_n}
C {lab_pin.sym} 1240 2840 0 1 {name=l117 lab=replica_dummy}
C {lab_pin.sym} 1240 2810 0 1 {name=l118 lab=vss}
T {as MD1} 1280 2720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 2810 0 0 {name=MD3
l=0.13u w=8.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 2780 0 1 {name=l119 lab=replica_dummy}
C {lab_pin.sym} 1760 2810 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 1800 2840 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 1800 2810 0 1 {name=l122 lab=vss}
T {its clock device, off} 1840 2720 0 0 0.2 0.2 {}
T {REPLICA CONVERTER} 0 3170 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3380 0 0 {name=MV1
l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3350 0 1 {name=l123 lab=replica_amp}
C {lab_pin.sym} 80 3380 0 0 {name=l124 lab=replica_latch_n}
C {lab_pin.sym} 120 3410 0 1 {name=l125 lab=replica_tail}
C {lab_pin.sym} 120 3380 0 1 {name=l126 lab=vss}
T {copy, sized as in the divider chain} 160 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 3380 0 0 {name=MV2
l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 3350 0 1 {name=l127 lab=replica_mirror}
C {lab_pin.sym} 640 3380 0 0 {name=l128 lab=replica_latch_p}
C {lab_pin.sym} 680 3410 0 1 {name=l129 lab=replica_tail}
C {lab_pin.sym} 680 3380 0 1 {name=l130 lab=vss}
T {copy, sized as in the divider chain} 720 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 3380 0 0 {name=MV3
l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 3350 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1200 3380 0 0 {name=l132 lab=replica_mirror}
C {lab_pin.sym} 1240 3410 0 1 {name=l133 lab=replica_mirror}
C {lab_pin.sym} 1240 3380 0 1 {name=l134 lab=vdd}
T {copy, sized as in the divider chain} 1280 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 3380 0 0 {name=MV4
l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 3350 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1760 3380 0 0 {name=l136 lab=replica_mirror}
C {lab_pin.sym} 1800 3410 0 1 {name=l137 lab=replica_amp}
C {lab_pin.sym} 1800 3380 0 1 {name=l138 lab=vdd}
T {copy, sized as in the divider chain} 1840 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 3380 0 0 {name=MV5
l=0.3u w=18.0u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 3350 0 1 {name=l139 lab=replica_tail}
C {lab_pin.sym} 2320 3380 0 0 {name=l140 lab=ibias}
C {lab_pin.sym} 2360 3410 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 2360 3380 0 1 {name=l142 lab=vss}
T {copy, sized as in the divider chain} 2400 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3640 0 0 {name=MV6p
l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3610 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 80 3640 0 0 {name=l144 lab=replica_amp}
C {lab_pin.sym} 120 3670 0 1 {name=l145 lab=replica_amp_b}
C {lab_pin.sym} 120 3640 0 1 {name=l146 lab=vdd}
T {copy, sized as in the divider chain} 160 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 3640 0 0 {name=MV6n
l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 3610 0 1 {name=l147 lab=replica_amp_b}
C {lab_pin.sym} 640 3640 0 0 {name=l148 lab=replica_amp}
C {lab_pin.sym} 680 3670 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 680 3640 0 1 {name=l150 lab=vss}
T {with MV6p} 720 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 3640 0 0 {name=MV8p
l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 3610 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1200 3640 0 0 {name=l152 lab=replica_amp_b}
C {lab_pin.sym} 1240 3670 0 1 {name=l153 lab=replica_converted}
C {lab_pin.sym} 1240 3640 0 1 {name=l154 lab=vdd}
T {copy, sized as in the divider chain} 1280 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 3640 0 0 {name=MV8n
l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 3610 0 1 {name=l155 lab=replica_converted}
C {lab_pin.sym} 1760 3640 0 0 {name=l156 lab=replica_amp_b}
C {lab_pin.sym} 1800 3670 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 1800 3640 0 1 {name=l158 lab=vss}
T {with MV8p} 1840 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2340 3640 0 0 {name=C6
model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2340 3610 0 0 {name=l159 lab=replica_converted}
C {lab_pin.sym} 2340 3670 0 0 {name=l160 lab=vss}
T {as the clock wire} 2400 3550 0 0 0.2 0.2 {}
T {REPLICA CLOCK GATE AND FLOP} 0 4000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 4210 0 0 {name=MG1p
l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 4180 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 80 4210 0 0 {name=l162 lab=replica_converted}
C {lab_pin.sym} 120 4240 0 1 {name=l163 lab=replica_clock_b}
C {lab_pin.sym} 120 4210 0 1 {name=l164 lab=vdd}
T {copy, sized as in the divider chain} 160 4120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 4210 0 0 {name=MG1n
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 4180 0 1 {name=l165 lab=replica_clock_b}
C {lab_pin.sym} 640 4210 0 0 {name=l166 lab=replica_converted}
C {lab_pin.sym} 680 4240 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 680 4210 0 1 {name=l168 lab=vss}
T {with MG1p} 720 4120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 4210 0 0 {name=MG2p
l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 4180 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 1200 4210 0 0 {name=l170 lab=replica_clock_b}
C {lab_pin.sym} 1240 4240 0 1 {name=l171 lab=replica_clock_d}
C {lab_pin.sym} 1240 4210 0 1 {name=l172 lab=vdd}
T {copy, sized as in the divider chain} 1280 4120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 4210 0 0 {name=MG2n
l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 4180 0 1 {name=l173 lab=replica_clock_d}
C {lab_pin.sym} 1760 4210 0 0 {name=l174 lab=replica_clock_b}
C {lab_pin.sym} 1800 4240 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1800 4210 0 1 {name=l176 lab=vss}
T {with MG2p} 1840 4120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 4210 0 0 {name=MG3n
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 4180 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 2320 4210 0 0 {name=l178 lab=replica_clock_b}
C {lab_pin.sym} 2360 4240 0 1 {name=l179 lab=replica_gate_m}
C {lab_pin.sym} 2360 4210 0 1 {name=l180 lab=vss}
T {copy, sized as in the divider chain} 2400 4120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 4470 0 0 {name=MG3p
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 4440 0 1 {name=l181 lab=replica_gate_m}
C {lab_pin.sym} 80 4470 0 0 {name=l182 lab=replica_converted}
C {lab_pin.sym} 120 4500 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 120 4470 0 1 {name=l184 lab=vdd}
T {copy, sized as in the divider chain} 160 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 4470 0 0 {name=MG4p
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 4440 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 640 4470 0 0 {name=l186 lab=replica_gate_m}
C {lab_pin.sym} 680 4500 0 1 {name=l187 lab=replica_gate_mb}
C {lab_pin.sym} 680 4470 0 1 {name=l188 lab=vdd}
T {copy, sized as in the divider chain} 720 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 4470 0 0 {name=MG4n
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 4440 0 1 {name=l189 lab=replica_gate_mb}
C {lab_pin.sym} 1200 4470 0 0 {name=l190 lab=replica_gate_m}
C {lab_pin.sym} 1240 4500 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1240 4470 0 1 {name=l192 lab=vss}
T {with MG4p} 1280 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 4470 0 0 {name=MG5p
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 4440 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 1760 4470 0 0 {name=l194 lab=replica_gate_mb}
C {lab_pin.sym} 1800 4500 0 1 {name=l195 lab=replica_enable}
C {lab_pin.sym} 1800 4470 0 1 {name=l196 lab=vdd}
T {copy, sized as in the divider chain} 1840 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 4470 0 0 {name=MG5n
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 4440 0 1 {name=l197 lab=replica_enable}
C {lab_pin.sym} 2320 4470 0 0 {name=l198 lab=replica_gate_mb}
C {lab_pin.sym} 2360 4500 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 2360 4470 0 1 {name=l200 lab=vss}
T {with MG5p} 2400 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 4730 0 0 {name=MG6n
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 4700 0 1 {name=l201 lab=replica_enable}
C {lab_pin.sym} 80 4730 0 0 {name=l202 lab=replica_converted}
C {lab_pin.sym} 120 4760 0 1 {name=l203 lab=replica_gate_m}
C {lab_pin.sym} 120 4730 0 1 {name=l204 lab=vss}
T {copy, sized as in the divider chain} 160 4640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 4730 0 0 {name=MG6p
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 4700 0 1 {name=l205 lab=replica_gate_m}
C {lab_pin.sym} 640 4730 0 0 {name=l206 lab=replica_clock_b}
C {lab_pin.sym} 680 4760 0 1 {name=l207 lab=replica_enable}
C {lab_pin.sym} 680 4730 0 1 {name=l208 lab=vdd}
T {copy, sized as in the divider chain} 720 4640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 4730 0 0 {name=MG7
l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 4700 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 1200 4730 0 0 {name=l210 lab=replica_clock_d}
C {lab_pin.sym} 1240 4760 0 1 {name=l211 lab=replica_gated_b}
C {lab_pin.sym} 1240 4730 0 1 {name=l212 lab=vdd}
T {copy, sized as in the divider chain} 1280 4640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 4730 0 0 {name=MG8
l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 4700 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 1760 4730 0 0 {name=l214 lab=replica_enable}
C {lab_pin.sym} 1800 4760 0 1 {name=l215 lab=replica_gated_b}
C {lab_pin.sym} 1800 4730 0 1 {name=l216 lab=vdd}
T {copy, sized as in the divider chain} 1840 4640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 4730 0 0 {name=MG9
l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 4700 0 1 {name=l217 lab=replica_gated_b}
C {lab_pin.sym} 2320 4730 0 0 {name=l218 lab=replica_clock_d}
C {lab_pin.sym} 2360 4760 0 1 {name=l219 lab=replica_nand_mid}
C {lab_pin.sym} 2360 4730 0 1 {name=l220 lab=vss}
T {copy, sized as in the divider chain} 2400 4640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 4990 0 0 {name=MG10
l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 4960 0 1 {name=l221 lab=replica_nand_mid}
C {lab_pin.sym} 80 4990 0 0 {name=l222 lab=replica_enable}
C {lab_pin.sym} 120 5020 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 120 4990 0 1 {name=l224 lab=vss}
T {copy, sized as in the divider chain} 160 4900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 4990 0 0 {name=MG11p
l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 4960 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 640 4990 0 0 {name=l226 lab=replica_gated_b}
C {lab_pin.sym} 680 5020 0 1 {name=l227 lab=replica_gated}
C {lab_pin.sym} 680 4990 0 1 {name=l228 lab=vdd}
T {copy, sized as in the divider chain} 720 4900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 4990 0 0 {name=MG11n
l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 4960 0 1 {name=l229 lab=replica_gated}
C {lab_pin.sym} 1200 4990 0 0 {name=l230 lab=replica_gated_b}
C {lab_pin.sym} 1240 5020 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1240 4990 0 1 {name=l232 lab=vss}
T {with MG11p} 1280 4900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1780 4990 0 0 {name=CG1
model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1780 4960 0 0 {name=l233 lab=replica_gated}
C {lab_pin.sym} 1780 5020 0 0 {name=l234 lab=vss}
T {copy, sized as in the divider chain} 1840 4900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 4990 0 0 {name=MT1
l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 4960 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 2320 4990 0 0 {name=l236 lab=replica_toggle_qb}
C {lab_pin.sym} 2360 5020 0 1 {name=l237 lab=replica_mt_a}
C {lab_pin.sym} 2360 4990 0 1 {name=l238 lab=vdd}
T {load as the first stage} 2400 4900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 5250 0 0 {name=MT2
l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 5220 0 1 {name=l239 lab=replica_mt_a}
C {lab_pin.sym} 80 5250 0 0 {name=l240 lab=replica_gated}
C {lab_pin.sym} 120 5280 0 1 {name=l241 lab=replica_mt_x}
C {lab_pin.sym} 120 5250 0 1 {name=l242 lab=vdd}
T {load as the first stage} 160 5160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 5250 0 0 {name=MT3
l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 5220 0 1 {name=l243 lab=replica_mt_x}
C {lab_pin.sym} 640 5250 0 0 {name=l244 lab=replica_toggle_qb}
C {lab_pin.sym} 680 5280 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 680 5250 0 1 {name=l246 lab=vss}
T {load as the first stage} 720 5160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 5250 0 0 {name=MT4
l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 5220 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 1200 5250 0 0 {name=l248 lab=replica_gated}
C {lab_pin.sym} 1240 5280 0 1 {name=l249 lab=replica_mt_y}
C {lab_pin.sym} 1240 5250 0 1 {name=l250 lab=vdd}
T {load as the first stage} 1280 5160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 5250 0 0 {name=MT5
l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 5220 0 1 {name=l251 lab=replica_mt_y}
C {lab_pin.sym} 1760 5250 0 0 {name=l252 lab=replica_mt_x}
C {lab_pin.sym} 1800 5280 0 1 {name=l253 lab=replica_mt_b}
C {lab_pin.sym} 1800 5250 0 1 {name=l254 lab=vss}
T {load as the first stage} 1840 5160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 5250 0 0 {name=MT6
l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 5220 0 1 {name=l255 lab=replica_mt_b}
C {lab_pin.sym} 2320 5250 0 0 {name=l256 lab=replica_gated}
C {lab_pin.sym} 2360 5280 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 2360 5250 0 1 {name=l258 lab=vss}
T {load as the first stage} 2400 5160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 5510 0 0 {name=MT7
l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 5480 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 80 5510 0 0 {name=l260 lab=replica_mt_y}
C {lab_pin.sym} 120 5540 0 1 {name=l261 lab=replica_toggle_qb}
C {lab_pin.sym} 120 5510 0 1 {name=l262 lab=vdd}
T {load as the first stage} 160 5420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 5510 0 0 {name=MT8
l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 5480 0 1 {name=l263 lab=replica_toggle_qb}
C {lab_pin.sym} 640 5510 0 0 {name=l264 lab=replica_mt_y}
C {lab_pin.sym} 680 5540 0 1 {name=l265 lab=replica_mt_c}
C {lab_pin.sym} 680 5510 0 1 {name=l266 lab=vss}
T {load as the first stage} 720 5420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 5510 0 0 {name=MT9
l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 5480 0 1 {name=l267 lab=replica_mt_c}
C {lab_pin.sym} 1200 5510 0 0 {name=l268 lab=replica_gated}
C {lab_pin.sym} 1240 5540 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 1240 5510 0 1 {name=l270 lab=vss}
T {load as the first stage} 1280 5420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 5510 0 0 {name=MR1
l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 5480 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 1760 5510 0 0 {name=l272 lab=vdd}
C {lab_pin.sym} 1800 5540 0 1 {name=l273 lab=replica_mr_a}
C {lab_pin.sym} 1800 5510 0 1 {name=l274 lab=vdd}
T {copy, sized as in the divider chain} 1840 5420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 5510 0 0 {name=MR2
l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 5480 0 1 {name=l275 lab=replica_mr_a}
C {lab_pin.sym} 2320 5510 0 0 {name=l276 lab=replica_gated}
C {lab_pin.sym} 2360 5540 0 1 {name=l277 lab=replica_mr_x}
C {lab_pin.sym} 2360 5510 0 1 {name=l278 lab=vdd}
T {copy, sized as in the divider chain} 2400 5420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 5770 0 0 {name=MR3
l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 5740 0 1 {name=l279 lab=replica_mr_x}
C {lab_pin.sym} 80 5770 0 0 {name=l280 lab=vdd}
C {lab_pin.sym} 120 5800 0 1 {name=l281 lab=vss}
C {lab_pin.sym} 120 5770 0 1 {name=l282 lab=vss}
T {copy, sized as in the divider chain} 160 5680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 5770 0 0 {name=MR4
l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 5740 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 640 5770 0 0 {name=l284 lab=replica_gated}
C {lab_pin.sym} 680 5800 0 1 {name=l285 lab=replica_mr_y}
C {lab_pin.sym} 680 5770 0 1 {name=l286 lab=vdd}
T {copy, sized as in the divider chain} 720 5680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 5770 0 0 {name=MR5
l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 5740 0 1 {name=l287 lab=replica_mr_y}
C {lab_pin.sym} 1200 5770 0 0 {name=l288 lab=replica_mr_x}
C {lab_pin.sym} 1240 5800 0 1 {name=l289 lab=replica_mr_b}
C {lab_pin.sym} 1240 5770 0 1 {name=l290 lab=vss}
T {copy, sized as in the divider chain} 1280 5680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 5770 0 0 {name=MR6
l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 5740 0 1 {name=l291 lab=replica_mr_b}
C {lab_pin.sym} 1760 5770 0 0 {name=l292 lab=replica_gated}
C {lab_pin.sym} 1800 5800 0 1 {name=l293 lab=vss}
C {lab_pin.sym} 1800 5770 0 1 {name=l294 lab=vss}
T {copy, sized as in the divider chain} 1840 5680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 5770 0 0 {name=MR7
l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 5740 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 2320 5770 0 0 {name=l296 lab=replica_mr_y}
C {lab_pin.sym} 2360 5800 0 1 {name=l297 lab=replica_retime_qb}
C {lab_pin.sym} 2360 5770 0 1 {name=l298 lab=vdd}
T {copy, sized as in the divider chain} 2400 5680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 6030 0 0 {name=MR8
l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 6000 0 1 {name=l299 lab=replica_retime_qb}
C {lab_pin.sym} 80 6030 0 0 {name=l300 lab=replica_mr_y}
C {lab_pin.sym} 120 6060 0 1 {name=l301 lab=replica_mr_c}
C {lab_pin.sym} 120 6030 0 1 {name=l302 lab=vss}
T {copy, sized as in the divider chain} 160 5940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 6030 0 0 {name=MR9
l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 6000 0 1 {name=l303 lab=replica_mr_c}
C {lab_pin.sym} 640 6030 0 0 {name=l304 lab=replica_gated}
C {lab_pin.sym} 680 6060 0 1 {name=l305 lab=vss}
C {lab_pin.sym} 680 6030 0 1 {name=l306 lab=vss}
T {copy, sized as in the divider chain} 720 5940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 6030 0 0 {name=MR10
l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 6000 0 1 {name=l307 lab=replica_mr_y}
C {lab_pin.sym} 1200 6030 0 0 {name=l308 lab=reset}
C {lab_pin.sym} 1240 6060 0 1 {name=l309 lab=vss}
C {lab_pin.sym} 1240 6030 0 1 {name=l310 lab=vss}
T {clears the flop, beats the precharge device} 1280 5940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 6030 0 0 {name=MR11p
l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 6000 0 1 {name=l311 lab=vdd}
C {lab_pin.sym} 1760 6030 0 0 {name=l312 lab=replica_retime_qb}
C {lab_pin.sym} 1800 6060 0 1 {name=l313 lab=pfd_reference}
C {lab_pin.sym} 1800 6030 0 1 {name=l314 lab=vdd}
T {copy, sized as in the divider chain} 1840 5940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 6030 0 0 {name=MR11n
l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 6000 0 1 {name=l315 lab=pfd_reference}
C {lab_pin.sym} 2320 6030 0 0 {name=l316 lab=replica_retime_qb}
C {lab_pin.sym} 2360 6060 0 1 {name=l317 lab=vss}
C {lab_pin.sym} 2360 6030 0 1 {name=l318 lab=vss}
T {with MR11p} 2400 5940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 6290 0 0 {name=C7
model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 100 6260 0 0 {name=l319 lab=pfd_reference}
C {lab_pin.sym} 100 6320 0 0 {name=l320 lab=vss}
T {output wire} 160 6200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 6290 0 0 {name=MD4
l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 6260 0 1 {name=l321 lab=vss}
C {lab_pin.sym} 640 6290 0 0 {name=l322 lab=pfd_reference}
C {lab_pin.sym} 680 6320 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 680 6290 0 1 {name=l324 lab=vss}
T {input of the logic's buffer on divided} 720 6200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 6290 0 0 {name=MD5
l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 6260 0 1 {name=l325 lab=vdd}
C {lab_pin.sym} 1200 6290 0 0 {name=l326 lab=pfd_reference}
C {lab_pin.sym} 1240 6320 0 1 {name=l327 lab=vdd}
C {lab_pin.sym} 1240 6290 0 1 {name=l328 lab=vdd}
T {as MD4} 1280 6200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1780 6290 0 0 {name=C13
model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1780 6260 0 0 {name=l329 lab=pfd_reference}
C {lab_pin.sym} 1780 6320 0 0 {name=l330 lab=vss}
T {wire to the logic on divided} 1840 6200 0 0 0.2 0.2 {}
T {LATCH DATA AND FLOP CLEAR} 0 6650 0 0 0.4 0.4 {}
T {The latch data is the sample clock delayed by about 0.5 ns, so the latch output moves
on the sampling edge and turns back while the latch is still open. The clear is a pulse
half a reference period away from the edge.} 0 6730 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 7000 0 0 {name=M11p
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 6970 0 1 {name=l331 lab=vdd}
C {lab_pin.sym} 80 7000 0 0 {name=l332 lab=sample_clock}
C {lab_pin.sym} 120 7030 0 1 {name=l333 lab=delay1}
C {lab_pin.sym} 120 7000 0 1 {name=l334 lab=vdd}
T {delay line, light load on sample_clock} 160 6910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 7000 0 0 {name=M11n
l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 6970 0 1 {name=l335 lab=delay1}
C {lab_pin.sym} 640 7000 0 0 {name=l336 lab=sample_clock}
C {lab_pin.sym} 680 7030 0 1 {name=l337 lab=vss}
C {lab_pin.sym} 680 7000 0 1 {name=l338 lab=vss}
T {with M11p} 720 6910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 7000 0 0 {name=M13p
l=1.0u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 6970 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 1200 7000 0 0 {name=l340 lab=delay1}
C {lab_pin.sym} 1240 7030 0 1 {name=l341 lab=delay2}
C {lab_pin.sym} 1240 7000 0 1 {name=l342 lab=vdd}
T {long channel for the delay} 1280 6910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 7000 0 0 {name=M13n
l=1.0u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 6970 0 1 {name=l343 lab=delay2}
C {lab_pin.sym} 1760 7000 0 0 {name=l344 lab=delay1}
C {lab_pin.sym} 1800 7030 0 1 {name=l345 lab=vss}
C {lab_pin.sym} 1800 7000 0 1 {name=l346 lab=vss}
T {with M13p} 1840 6910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 7000 0 0 {name=M16p
l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 6970 0 1 {name=l347 lab=vdd}
C {lab_pin.sym} 2320 7000 0 0 {name=l348 lab=delay2}
C {lab_pin.sym} 2360 7030 0 1 {name=l349 lab=replica_data_n}
C {lab_pin.sym} 2360 7000 0 1 {name=l350 lab=vdd}
T {drives the data pair} 2400 6910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 7260 0 0 {name=M16n
l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 7230 0 1 {name=l351 lab=replica_data_n}
C {lab_pin.sym} 80 7260 0 0 {name=l352 lab=delay2}
C {lab_pin.sym} 120 7290 0 1 {name=l353 lab=vss}
C {lab_pin.sym} 120 7260 0 1 {name=l354 lab=vss}
T {with M16p} 160 7170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 7260 0 0 {name=M17p
l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 7230 0 1 {name=l355 lab=vdd}
C {lab_pin.sym} 640 7260 0 0 {name=l356 lab=replica_data_n}
C {lab_pin.sym} 680 7290 0 1 {name=l357 lab=replica_data_p}
C {lab_pin.sym} 680 7260 0 1 {name=l358 lab=vdd}
T {as M16} 720 7170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 7260 0 0 {name=M17n
l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 7230 0 1 {name=l359 lab=replica_data_p}
C {lab_pin.sym} 1200 7260 0 0 {name=l360 lab=replica_data_n}
C {lab_pin.sym} 1240 7290 0 1 {name=l361 lab=vss}
C {lab_pin.sym} 1240 7260 0 1 {name=l362 lab=vss}
T {with M17p} 1280 7170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 7260 0 0 {name=M23
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 7230 0 1 {name=l363 lab=vdd}
C {lab_pin.sym} 1760 7260 0 0 {name=l364 lab=sample_clock}
C {lab_pin.sym} 1800 7290 0 1 {name=l365 lab=reset_b}
C {lab_pin.sym} 1800 7260 0 1 {name=l366 lab=vdd}
T {nand, clear while the clock is high and the data low} 1840 7170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 7260 0 0 {name=M24
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 7230 0 1 {name=l367 lab=vdd}
C {lab_pin.sym} 2320 7260 0 0 {name=l368 lab=replica_data_n}
C {lab_pin.sym} 2360 7290 0 1 {name=l369 lab=reset_b}
C {lab_pin.sym} 2360 7260 0 1 {name=l370 lab=vdd}
T {small} 2400 7170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 7520 0 0 {name=M25
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 7490 0 1 {name=l371 lab=reset_b}
C {lab_pin.sym} 80 7520 0 0 {name=l372 lab=sample_clock}
C {lab_pin.sym} 120 7550 0 1 {name=l373 lab=reset_m}
C {lab_pin.sym} 120 7520 0 1 {name=l374 lab=vss}
T {small} 160 7430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 7520 0 0 {name=M26
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 7490 0 1 {name=l375 lab=reset_m}
C {lab_pin.sym} 640 7520 0 0 {name=l376 lab=replica_data_n}
C {lab_pin.sym} 680 7550 0 1 {name=l377 lab=vss}
C {lab_pin.sym} 680 7520 0 1 {name=l378 lab=vss}
T {small} 720 7430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 7520 0 0 {name=M28p
l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 7490 0 1 {name=l379 lab=vdd}
C {lab_pin.sym} 1200 7520 0 0 {name=l380 lab=reset_b}
C {lab_pin.sym} 1240 7550 0 1 {name=l381 lab=reset}
C {lab_pin.sym} 1240 7520 0 1 {name=l382 lab=vdd}
T {drives MR10} 1280 7430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 7520 0 0 {name=M28n
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 7490 0 1 {name=l383 lab=reset}
C {lab_pin.sym} 1760 7520 0 0 {name=l384 lab=reset_b}
C {lab_pin.sym} 1800 7550 0 1 {name=l385 lab=vss}
C {lab_pin.sym} 1800 7520 0 1 {name=l386 lab=vss}
T {with M28p} 1840 7430 0 0 0.2 0.2 {}
T {BIAS} 0 7880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 8090 0 0 {name=M27
l=0.3u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 8060 0 1 {name=l387 lab=ibias}
C {lab_pin.sym} 80 8090 0 0 {name=l388 lab=ibias}
C {lab_pin.sym} 120 8120 0 1 {name=l389 lab=vss}
C {lab_pin.sym} 120 8090 0 1 {name=l390 lab=vss}
T {diode, both copies mirror it} 160 8000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 660 8090 0 0 {name=C8
model=cap_cmim w=5.0e-6 l=5.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 660 8060 0 0 {name=l391 lab=ibias}
C {lab_pin.sym} 660 8120 0 0 {name=l392 lab=vss}
T {37 fF on the mirror gates} 720 8000 0 0 0.2 0.2 {}
