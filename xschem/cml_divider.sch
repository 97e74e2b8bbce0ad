v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} 160 -200 0 0 {name=p2 lab=vss}
C {ipin.sym} 320 -200 0 0 {name=p3 lab=in_p}
C {ipin.sym} 480 -200 0 0 {name=p4 lab=in_n}
C {opin.sym} 640 -200 0 0 {name=p5 lab=i_p}
C {opin.sym} 800 -200 0 0 {name=p6 lab=i_n}
C {opin.sym} 960 -200 0 0 {name=p7 lab=q_p}
C {opin.sym} 1120 -200 0 0 {name=p8 lab=q_n}
C {ipin.sym} 1280 -200 0 0 {name=p9 lab=ibias}
T {Latch I opens on the rising crossing of in_p - in_n, so every edge of I,
and the divided edge after it, follows that crossing.} 0 0 0 0 0.3 0.3 {}
T {CLOCK COUPLING} 0 180 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 100 390 0 0 {name=C1
model=cap_cmim w=6.0e-6 l=6.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 360 0 0 {name=l1 lab=in_p}
C {lab_pin.sym} 100 420 0 0 {name=l2 lab=clock_p}
T {55 fF, about 20 fF of load with the gates} 160 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 660 390 0 0 {name=C2
model=cap_cmim w=6.0e-6 l=6.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 660 360 0 0 {name=l3 lab=in_n}
C {lab_pin.sym} 660 420 0 0 {name=l4 lab=clock_n}
T {as C1} 720 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1220 390 0 0 {name=R1
w=0.5e-6 l=38.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 360 0 0 {name=l5 lab=clock_p}
C {lab_pin.sym} 1220 420 0 0 {name=l6 lab=clock_bias}
T {20 kohm, corner near 100 MHz} 1280 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1780 390 0 0 {name=R2
w=0.5e-6 l=38.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1780 360 0 0 {name=l7 lab=clock_n}
C {lab_pin.sym} 1780 420 0 0 {name=l8 lab=clock_bias}
T {as R1} 1840 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2340 390 0 0 {name=R3
w=0.5e-6 l=25.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2340 360 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 2340 420 0 0 {name=l10 lab=clock_bias}
T {clock pair at 3/4 vdd} 2400 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 650 0 0 {name=R4
w=0.5e-6 l=75.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 620 0 0 {name=l11 lab=clock_bias}
C {lab_pin.sym} 100 680 0 0 {name=l12 lab=vss}
T {23 uA through R3 and R4} 160 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 660 650 0 0 {name=C3
model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 660 620 0 0 {name=l13 lab=clock_bias}
C {lab_pin.sym} 660 680 0 0 {name=l14 lab=vss}
T {150 fF against the clock kick} 720 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1220 650 0 0 {name=C5
model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1220 620 0 0 {name=l15 lab=clock_p}
C {lab_pin.sym} 1220 680 0 0 {name=l16 lab=vss}
T {clock wire to both latches} 1280 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1780 650 0 0 {name=C6
model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1780 620 0 0 {name=l17 lab=clock_n}
C {lab_pin.sym} 1780 680 0 0 {name=l18 lab=vss}
T {as C5} 1840 560 0 0 0.2 0.2 {}
T {LATCH I} 0 1010 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1220 0 0 {name=MA1
l=0.13u w=8.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1190 0 1 {name=l19 lab=i_n}
C {lab_pin.sym} 80 1220 0 0 {name=l20 lab=q_n}
C {lab_pin.sym} 120 1250 0 1 {name=l21 lab=a_data}
C {lab_pin.sym} 120 1220 0 1 {name=l22 lab=vss}
T {data pair, 38 uA/um for headroom at 1.14 V} 160 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1220 0 0 {name=MA2
l=0.13u w=8.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1190 0 1 {name=l23 lab=i_p}
C {lab_pin.sym} 640 1220 0 0 {name=l24 lab=q_p}
C {lab_pin.sym} 680 1250 0 1 {name=l25 lab=a_data}
C {lab_pin.sym} 680 1220 0 1 {name=l26 lab=vss}
T {as its partner} 720 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1220 0 0 {name=MA3
l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 1190 0 1 {name=l27 lab=i_n}
C {lab_pin.sym} 1200 1220 0 0 {name=l28 lab=i_p}
C {lab_pin.sym} 1240 1250 0 1 {name=l29 lab=a_hold}
C {lab_pin.sym} 1240 1220 0 1 {name=l30 lab=vss}
T {hold pair, narrower than the data pair for less load} 1280 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 1220 0 0 {name=MA4
l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 1190 0 1 {name=l31 lab=i_p}
C {lab_pin.sym} 1760 1220 0 0 {name=l32 lab=i_n}
C {lab_pin.sym} 1800 1250 0 1 {name=l33 lab=a_hold}
C {lab_pin.sym} 1800 1220 0 1 {name=l34 lab=vss}
T {as its partner} 1840 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1220 0 0 {name=MA5
l=0.13u w=8.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1190 0 1 {name=l35 lab=a_data}
C {lab_pin.sym} 2320 1220 0 0 {name=l36 lab=clock_p}
C {lab_pin.sym} 2360 1250 0 1 {name=l37 lab=a_tail}
C {lab_pin.sym} 2360 1220 0 1 {name=l38 lab=vss}
T {clock pair, steers with 0.27 V} 2400 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1480 0 0 {name=MA6
l=0.13u w=8.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1450 0 1 {name=l39 lab=a_hold}
C {lab_pin.sym} 80 1480 0 0 {name=l40 lab=clock_n}
C {lab_pin.sym} 120 1510 0 1 {name=l41 lab=a_tail}
C {lab_pin.sym} 120 1480 0 1 {name=l42 lab=vss}
T {as its partner} 160 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1480 0 0 {name=MA7
l=0.3u w=18.0u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1450 0 1 {name=l43 lab=a_tail}
C {lab_pin.sym} 640 1480 0 0 {name=l44 lab=ibias}
C {lab_pin.sym} 680 1510 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 680 1480 0 1 {name=l46 lab=vss}
T {tail, 6 x the diode, 300 uA} 720 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1220 1480 0 0 {name=RA1
w=1.0e-6 l=6.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 1450 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1220 1510 0 0 {name=l48 lab=i_p}
T {load 1.6 kohm, 0.48 V swing} 1280 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1780 1480 0 0 {name=RA2
w=1.0e-6 l=6.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1780 1450 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1780 1510 0 0 {name=l50 lab=i_n}
T {as its partner} 1840 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2340 1480 0 0 {name=C7
model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2340 1450 0 0 {name=l51 lab=i_p}
C {lab_pin.sym} 2340 1510 0 0 {name=l52 lab=vss}
T {wire to latch Q} 2400 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 1740 0 0 {name=C8
model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 100 1710 0 0 {name=l53 lab=i_n}
C {lab_pin.sym} 100 1770 0 0 {name=l54 lab=vss}
T {as C7} 160 1650 0 0 0.2 0.2 {}
T {LATCH Q} 0 2100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2310 0 0 {name=MB1
l=0.13u w=8.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2280 0 1 {name=l55 lab=q_n}
C {lab_pin.sym} 80 2310 0 0 {name=l56 lab=i_p}
C {lab_pin.sym} 120 2340 0 1 {name=l57 lab=b_data}
C {lab_pin.sym} 120 2310 0 1 {name=l58 lab=vss}
T {data pair, 38 uA/um for headroom at 1.14 V} 160 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2310 0 0 {name=MB2
l=0.13u w=8.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2280 0 1 {name=l59 lab=q_p}
C {lab_pin.sym} 640 2310 0 0 {name=l60 lab=i_n}
C {lab_pin.sym} 680 2340 0 1 {name=l61 lab=b_data}
C {lab_pin.sym} 680 2310 0 1 {name=l62 lab=vss}
T {as its partner} 720 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 2310 0 0 {name=MB3
l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 2280 0 1 {name=l63 lab=q_n}
C {lab_pin.sym} 1200 2310 0 0 {name=l64 lab=q_p}
C {lab_pin.sym} 1240 2340 0 1 {name=l65 lab=b_hold}
C {lab_pin.sym} 1240 2310 0 1 {name=l66 lab=vss}
T {hold pair, narrower than the data pair for less load} 1280 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 2310 0 0 {name=MB4
l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 2280 0 1 {name=l67 lab=q_p}
C {lab_pin.sym} 1760 2310 0 0 {name=l68 lab=q_n}
C {lab_pin.sym} 1800 2340 0 1 {name=l69 lab=b_hold}
C {lab_pin.sym} 1800 2310 0 1 {name=l70 lab=vss}
T {as its partner} 1840 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 2310 0 0 {name=MB5
l=0.13u w=8.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 2280 0 1 {name=l71 lab=b_data}
C {lab_pin.sym} 2320 2310 0 0 {name=l72 lab=clock_n}
C {lab_pin.sym} 2360 2340 0 1 {name=l73 lab=b_tail}
C {lab_pin.sym} 2360 2310 0 1 {name=l74 lab=vss}
T {clock pair, steers with 0.27 V} 2400 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2570 0 0 {name=MB6
l=0.13u w=8.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2540 0 1 {name=l75 lab=b_hold}
C {lab_pin.sym} 80 2570 0 0 {name=l76 lab=clock_p}
C {lab_pin.sym} 120 2600 0 1 {name=l77 lab=b_tail}
C {lab_pin.sym} 120 2570 0 1 {name=l78 lab=vss}
T {as its partner} 160 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2570 0 0 {name=MB7
l=0.3u w=18.0u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2540 0 1 {name=l79 lab=b_tail}
C {lab_pin.sym} 640 2570 0 0 {name=l80 lab=ibias}
C {lab_pin.sym} 680 2600 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 680 2570 0 1 {name=l82 lab=vss}
T {tail, 6 x the diode, 300 uA} 720 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1220 2570 0 0 {name=RB1
w=1.0e-6 l=6.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 2540 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1220 2600 0 0 {name=l84 lab=q_p}
T {load 1.6 kohm, 0.48 V swing} 1280 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1780 2570 0 0 {name=RB2
w=1.0e-6 l=6.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1780 2540 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1780 2600 0 0 {name=l86 lab=q_n}
T {as its partner} 1840 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2340 2570 0 0 {name=C9
model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2340 2540 0 0 {name=l87 lab=q_p}
C {lab_pin.sym} 2340 2600 0 0 {name=l88 lab=vss}
T {wire to latch I} 2400 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 2830 0 0 {name=C10
model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 100 2800 0 0 {name=l89 lab=q_n}
C {lab_pin.sym} 100 2860 0 0 {name=l90 lab=vss}
T {as C9} 160 2740 0 0 0.2 0.2 {}
T {BIAS} 0 3190 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3400 0 0 {name=M1
l=0.3u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3370 0 1 {name=l91 lab=ibias}
C {lab_pin.sym} 80 3400 0 0 {name=l92 lab=ibias}
C {lab_pin.sym} 120 3430 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 120 3400 0 1 {name=l94 lab=vss}
T {diode, density of the tails} 160 3310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 660 3400 0 0 {name=C4
model=cap_cmim w=5.0e-6 l=5.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 660 3370 0 0 {name=l95 lab=ibias}
C {lab_pin.sym} 660 3430 0 0 {name=l96 lab=vss}
T {37 fF on the mirror gates} 720 3310 0 0 0.2 0.2 {}
