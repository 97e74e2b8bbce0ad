v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=tank_p}
C {iopin.sym} -400 120 0 0 {name=p4 lab=tank_n}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vctrl}
C {ipin.sym} -400 200 0 0 {name=p6 lab=band3}
C {ipin.sym} -400 240 0 0 {name=p7 lab=band2}
C {ipin.sym} -400 280 0 0 {name=p8 lab=band1}
C {ipin.sym} -400 320 0 0 {name=p9 lab=band0}
C {ipin.sym} -400 360 0 0 {name=p10 lab=ibias}
T {CORE} 0 0 0 0 0.5 0.5 {}
C {sg13g2_pr/npn13G2.sym} 100 180 0 0 {name=Q1 Nx=10 model=npn13G2 spiceprefix=X}
N 120 150 120 110 {lab=tank_p}
C {lab_pin.sym} 120 110 1 0 {name=l1 lab=tank_p}
N 80 180 40 180 {lab=base_p}
C {lab_pin.sym} 40 180 0 0 {name=l2 lab=base_p}
N 120 210 120 250 {lab=vss}
C {lab_pin.sym} 120 250 3 0 {name=l3 lab=vss}
N 120 180 240 180 {lab=vss}
C {lab_pin.sym} 240 180 0 1 {name=l4 lab=vss}
T {19 emitters a side, 19x the replica} 150 230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 180 0 0 {name=Q3 Nx=10 model=npn13G2 spiceprefix=X}
N 720 150 720 110 {lab=tank_n}
C {lab_pin.sym} 720 110 1 0 {name=l5 lab=tank_n}
N 680 180 640 180 {lab=base_n}
C {lab_pin.sym} 640 180 0 0 {name=l6 lab=base_n}
N 720 210 720 250 {lab=vss}
C {lab_pin.sym} 720 250 3 0 {name=l7 lab=vss}
N 720 180 840 180 {lab=vss}
C {lab_pin.sym} 840 180 0 1 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 560 0 0 {name=Q2 Nx=9 model=npn13G2 spiceprefix=X}
N 120 530 120 490 {lab=tank_p}
C {lab_pin.sym} 120 490 1 0 {name=l9 lab=tank_p}
N 80 560 40 560 {lab=base_p}
C {lab_pin.sym} 40 560 0 0 {name=l10 lab=base_p}
N 120 590 120 630 {lab=vss}
C {lab_pin.sym} 120 630 3 0 {name=l11 lab=vss}
N 120 560 240 560 {lab=vss}
C {lab_pin.sym} 240 560 0 1 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 560 0 0 {name=Q4 Nx=9 model=npn13G2 spiceprefix=X}
N 720 530 720 490 {lab=tank_n}
C {lab_pin.sym} 720 490 1 0 {name=l13 lab=tank_n}
N 680 560 640 560 {lab=base_n}
C {lab_pin.sym} 640 560 0 0 {name=l14 lab=base_n}
N 720 590 720 630 {lab=vss}
C {lab_pin.sym} 720 630 3 0 {name=l15 lab=vss}
N 720 560 840 560 {lab=vss}
C {lab_pin.sym} 840 560 0 1 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 940 0 0 {name=Q5 Nx=1 model=npn13G2 spiceprefix=X}
N 120 910 120 870 {lab=base_p}
C {lab_pin.sym} 120 870 1 0 {name=l17 lab=base_p}
N 80 940 40 940 {lab=base_p}
C {lab_pin.sym} 40 940 0 0 {name=l18 lab=base_p}
N 120 970 120 1010 {lab=vss}
C {lab_pin.sym} 120 1010 3 0 {name=l19 lab=vss}
N 120 940 240 940 {lab=vss}
C {lab_pin.sym} 240 940 0 1 {name=l20 lab=vss}
T {one-emitter replica on the base, so the mean core current copies the feed} 150 990 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 940 0 0 {name=Q6 Nx=1 model=npn13G2 spiceprefix=X}
N 720 910 720 870 {lab=base_n}
C {lab_pin.sym} 720 870 1 0 {name=l21 lab=base_n}
N 680 940 640 940 {lab=base_n}
C {lab_pin.sym} 640 940 0 0 {name=l22 lab=base_n}
N 720 970 720 1010 {lab=vss}
C {lab_pin.sym} 720 1010 3 0 {name=l23 lab=vss}
N 720 940 840 940 {lab=vss}
C {lab_pin.sym} 840 940 0 1 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 940 0 0 {name=C1 w=10u l=10u model=cap_cmim spiceprefix=X m=1}
N 1300 910 1300 870 {lab=tank_n}
C {lab_pin.sym} 1300 870 1 0 {name=l25 lab=tank_n}
N 1300 970 1300 1010 {lab=base_p}
C {lab_pin.sym} 1300 1010 3 0 {name=l26 lab=base_p}
T {150 fF puts 0.45 of the tank swing on the base, class C} 1350 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 940 0 0 {name=C2 w=10u l=10u model=cap_cmim spiceprefix=X m=1}
N 1900 910 1900 870 {lab=tank_p}
C {lab_pin.sym} 1900 870 1 0 {name=l27 lab=tank_p}
N 1900 970 1900 1010 {lab=base_n}
C {lab_pin.sym} 1900 1010 3 0 {name=l28 lab=base_n}
T {FEED} 0 1320 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1500 0 0 {name=M1 w=10u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 1470 120 1430 {lab=ibias}
C {lab_pin.sym} 120 1430 1 0 {name=l29 lab=ibias}
N 80 1500 40 1500 {lab=ibias}
C {lab_pin.sym} 40 1500 0 0 {name=l30 lab=ibias}
N 120 1530 120 1570 {lab=vss}
C {lab_pin.sym} 120 1570 3 0 {name=l31 lab=vss}
N 120 1500 240 1500 {lab=vss}
C {lab_pin.sym} 240 1500 0 1 {name=l32 lab=vss}
T {long channel for flicker, low Vgs for headroom at 75 uA} 150 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1500 0 0 {name=M2 w=10u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 1470 720 1430 {lab=feed}
C {lab_pin.sym} 720 1430 1 0 {name=l33 lab=feed}
N 680 1500 640 1500 {lab=ibias}
C {lab_pin.sym} 640 1500 0 0 {name=l34 lab=ibias}
N 720 1530 720 1570 {lab=vss}
C {lab_pin.sym} 720 1570 3 0 {name=l35 lab=vss}
N 720 1500 840 1500 {lab=vss}
C {lab_pin.sym} 840 1500 0 1 {name=l36 lab=vss}
T {1:1 copy of ibias} 750 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1500 0 0 {name=M3 w=20u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 1470 1320 1430 {lab=vdd}
C {lab_pin.sym} 1320 1430 1 0 {name=l37 lab=vdd}
N 1280 1500 1240 1500 {lab=feed}
C {lab_pin.sym} 1240 1500 0 0 {name=l38 lab=feed}
N 1320 1530 1320 1570 {lab=feed}
C {lab_pin.sym} 1320 1570 3 0 {name=l39 lab=feed}
N 1320 1500 1440 1500 {lab=vdd}
C {lab_pin.sym} 1440 1500 0 1 {name=l40 lab=vdd}
T {sized to keep M2 saturated at 1.14 V} 1350 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1500 0 0 {name=M4 w=40u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1920 1470 1920 1430 {lab=vdd}
C {lab_pin.sym} 1920 1430 1 0 {name=l41 lab=vdd}
N 1880 1500 1840 1500 {lab=feed}
C {lab_pin.sym} 1840 1500 0 0 {name=l42 lab=feed}
N 1920 1530 1920 1570 {lab=base_p}
C {lab_pin.sym} 1920 1570 3 0 {name=l43 lab=base_p}
N 1920 1500 2040 1500 {lab=vdd}
C {lab_pin.sym} 2040 1500 0 1 {name=l44 lab=vdd}
T {twice M3, 100 uA into each base} 1950 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1500 0 0 {name=M5 w=40u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2520 1470 2520 1430 {lab=vdd}
C {lab_pin.sym} 2520 1430 1 0 {name=l45 lab=vdd}
N 2480 1500 2440 1500 {lab=feed}
C {lab_pin.sym} 2440 1500 0 0 {name=l46 lab=feed}
N 2520 1530 2520 1570 {lab=base_n}
C {lab_pin.sym} 2520 1570 3 0 {name=l47 lab=base_n}
N 2520 1500 2640 1500 {lab=vdd}
C {lab_pin.sym} 2640 1500 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 3100 1500 0 0 {name=C3 w=10u l=10u model=cap_cmim spiceprefix=X m=1}
N 3100 1470 3100 1430 {lab=feed}
C {lab_pin.sym} 3100 1430 1 0 {name=l49 lab=feed}
N 3100 1530 3100 1570 {lab=vdd}
C {lab_pin.sym} 3100 1570 3 0 {name=l50 lab=vdd}
T {filters feed noise} 3150 1550 0 0 0.2 0.2 {}
T {VARACTOR} 0 1880 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 100 2060 0 0 {name=R1 w=4u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
N 100 2030 100 1990 {lab=vdd}
C {lab_pin.sym} 100 1990 1 0 {name=l51 lab=vdd}
N 100 2090 100 2130 {lab=var_high}
C {lab_pin.sym} 100 2130 3 0 {name=l52 lab=var_high}
T {vdd x 0.93, 0.32 kohm at var_high, so the var_b gates' kick leaves it in 1 ns} 150 2110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 2060 0 0 {name=R2 w=4u l=30.2u model=rppd body=vss spiceprefix=X b=0 m=1}
N 700 2030 700 1990 {lab=var_high}
C {lab_pin.sym} 700 1990 1 0 {name=l53 lab=var_high}
N 700 2090 700 2130 {lab=var_low}
C {lab_pin.sym} 700 2130 3 0 {name=l54 lab=var_low}
T {5 kohm in all, 240 uA} 750 2110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 2060 0 0 {name=R3 w=4u l=41.9u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1300 2030 1300 1990 {lab=var_low}
C {lab_pin.sym} 1300 1990 1 0 {name=l55 lab=var_low}
N 1300 2090 1300 2130 {lab=vss}
C {lab_pin.sym} 1300 2130 3 0 {name=l56 lab=vss}
T {vdd x 0.54, offset spreads K_VCO, 1.2 kohm at var_low} 1350 2110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 2060 0 0 {name=C4 w=20u l=20u model=cap_cmim spiceprefix=X m=1}
N 1900 2030 1900 1990 {lab=var_high}
C {lab_pin.sym} 1900 1990 1 0 {name=l57 lab=var_high}
N 1900 2090 1900 2130 {lab=vss}
C {lab_pin.sym} 1900 2130 3 0 {name=l58 lab=vss}
T {600 fF holds the bias against the gate swing} 1950 2110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 2060 0 0 {name=C5 w=20u l=20u model=cap_cmim spiceprefix=X m=1}
N 2500 2030 2500 1990 {lab=var_low}
C {lab_pin.sym} 2500 1990 1 0 {name=l59 lab=var_low}
N 2500 2090 2500 2130 {lab=vss}
C {lab_pin.sym} 2500 2130 3 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 2440 0 0 {name=C6 w=26u l=26u model=cap_cmim spiceprefix=X m=1}
N 100 2410 100 2370 {lab=tank_p}
C {lab_pin.sym} 100 2370 1 0 {name=l61 lab=tank_p}
N 100 2470 100 2510 {lab=var_a_p}
C {lab_pin.sym} 100 2510 3 0 {name=l62 lab=var_a_p}
T {1 pF, 5x the varactor} 150 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 2440 0 0 {name=R4 w=0.5u l=7.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 700 2410 700 2370 {lab=var_low}
C {lab_pin.sym} 700 2370 1 0 {name=l63 lab=var_low}
N 700 2470 700 2510 {lab=var_a_p}
C {lab_pin.sym} 700 2510 3 0 {name=l64 lab=var_a_p}
T {4 kohm: settles in 5 ns, costs 5 % of the swing} 750 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1300 2440 0 0 {name=M6 w=60u l=0.3u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
N 1320 2410 1320 2370 {lab=vctrl}
C {lab_pin.sym} 1320 2370 1 0 {name=l65 lab=vctrl}
N 1280 2440 1240 2440 {lab=var_a_p}
C {lab_pin.sym} 1240 2440 0 0 {name=l66 lab=var_a_p}
N 1320 2470 1320 2510 {lab=vctrl}
C {lab_pin.sym} 1320 2510 3 0 {name=l67 lab=vctrl}
N 1320 2440 1440 2440 {lab=vss}
C {lab_pin.sym} 1440 2440 0 1 {name=l68 lab=vss}
T {L 0.3 um gives the most C swing per loss} 1350 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 2440 0 0 {name=C7 w=26u l=26u model=cap_cmim spiceprefix=X m=1}
N 1900 2410 1900 2370 {lab=tank_n}
C {lab_pin.sym} 1900 2370 1 0 {name=l69 lab=tank_n}
N 1900 2470 1900 2510 {lab=var_a_n}
C {lab_pin.sym} 1900 2510 3 0 {name=l70 lab=var_a_n}
C {sg13g2_pr/rppd.sym} 2500 2440 0 0 {name=R5 w=0.5u l=7.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2500 2410 2500 2370 {lab=var_low}
C {lab_pin.sym} 2500 2370 1 0 {name=l71 lab=var_low}
N 2500 2470 2500 2510 {lab=var_a_n}
C {lab_pin.sym} 2500 2510 3 0 {name=l72 lab=var_a_n}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 3100 2440 0 0 {name=M7 w=60u l=0.3u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
N 3120 2410 3120 2370 {lab=vctrl}
C {lab_pin.sym} 3120 2370 1 0 {name=l73 lab=vctrl}
N 3080 2440 3040 2440 {lab=var_a_n}
C {lab_pin.sym} 3040 2440 0 0 {name=l74 lab=var_a_n}
N 3120 2470 3120 2510 {lab=vctrl}
C {lab_pin.sym} 3120 2510 3 0 {name=l75 lab=vctrl}
N 3120 2440 3240 2440 {lab=vss}
C {lab_pin.sym} 3240 2440 0 1 {name=l76 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 2820 0 0 {name=C8 w=26u l=26u model=cap_cmim spiceprefix=X m=1}
N 100 2790 100 2750 {lab=tank_p}
C {lab_pin.sym} 100 2750 1 0 {name=l77 lab=tank_p}
N 100 2850 100 2890 {lab=var_b_p}
C {lab_pin.sym} 100 2890 3 0 {name=l78 lab=var_b_p}
C {sg13g2_pr/rppd.sym} 700 2820 0 0 {name=R6 w=0.5u l=7.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 700 2790 700 2750 {lab=var_high}
C {lab_pin.sym} 700 2750 1 0 {name=l79 lab=var_high}
N 700 2850 700 2890 {lab=var_b_p}
C {lab_pin.sym} 700 2890 3 0 {name=l80 lab=var_b_p}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1300 2820 0 0 {name=M8 w=60u l=0.3u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
N 1320 2790 1320 2750 {lab=vctrl}
C {lab_pin.sym} 1320 2750 1 0 {name=l81 lab=vctrl}
N 1280 2820 1240 2820 {lab=var_b_p}
C {lab_pin.sym} 1240 2820 0 0 {name=l82 lab=var_b_p}
N 1320 2850 1320 2890 {lab=vctrl}
C {lab_pin.sym} 1320 2890 3 0 {name=l83 lab=vctrl}
N 1320 2820 1440 2820 {lab=vss}
C {lab_pin.sym} 1440 2820 0 1 {name=l84 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1900 2820 0 0 {name=C9 w=26u l=26u model=cap_cmim spiceprefix=X m=1}
N 1900 2790 1900 2750 {lab=tank_n}
C {lab_pin.sym} 1900 2750 1 0 {name=l85 lab=tank_n}
N 1900 2850 1900 2890 {lab=var_b_n}
C {lab_pin.sym} 1900 2890 3 0 {name=l86 lab=var_b_n}
C {sg13g2_pr/rppd.sym} 2500 2820 0 0 {name=R7 w=0.5u l=7.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2500 2790 2500 2750 {lab=var_high}
C {lab_pin.sym} 2500 2750 1 0 {name=l87 lab=var_high}
N 2500 2850 2500 2890 {lab=var_b_n}
C {lab_pin.sym} 2500 2890 3 0 {name=l88 lab=var_b_n}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 3100 2820 0 0 {name=M9 w=60u l=0.3u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
N 3120 2790 3120 2750 {lab=vctrl}
C {lab_pin.sym} 3120 2750 1 0 {name=l89 lab=vctrl}
N 3080 2820 3040 2820 {lab=var_b_n}
C {lab_pin.sym} 3040 2820 0 0 {name=l90 lab=var_b_n}
N 3120 2850 3120 2890 {lab=vctrl}
C {lab_pin.sym} 3120 2890 3 0 {name=l91 lab=vctrl}
N 3120 2820 3240 2820 {lab=vss}
C {lab_pin.sym} 3240 2820 0 1 {name=l92 lab=vss}
T {BANK} 0 3200 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 100 3380 0 0 {name=R8 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
N 100 3350 100 3310 {lab=vdd}
C {lab_pin.sym} 100 3310 1 0 {name=l93 lab=vdd}
N 100 3410 100 3450 {lab=bank_off}
C {lab_pin.sym} 100 3450 3 0 {name=l94 lab=bank_off}
T {off nodes at 0.6 vdd, to limit oxide stress} 150 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 3380 0 0 {name=R9 w=0.5u l=120u model=rppd body=vss spiceprefix=X b=0 m=1}
N 700 3350 700 3310 {lab=bank_off}
C {lab_pin.sym} 700 3310 1 0 {name=l95 lab=bank_off}
N 700 3410 700 3450 {lab=vss}
C {lab_pin.sym} 700 3450 3 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 3380 0 0 {name=C10 w=20u l=20u model=cap_cmim spiceprefix=X m=1}
N 1300 3350 1300 3310 {lab=bank_off}
C {lab_pin.sym} 1300 3310 1 0 {name=l97 lab=bank_off}
N 1300 3410 1300 3450 {lab=vss}
C {lab_pin.sym} 1300 3450 3 0 {name=l98 lab=vss}
T {600 fF decoupling} 1350 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 3760 0 0 {name=C11 w=6.1u l=6.1u model=cap_cmim spiceprefix=X m=1}
N 100 3730 100 3690 {lab=tank_p}
C {lab_pin.sym} 100 3690 1 0 {name=l99 lab=tank_p}
N 100 3790 100 3830 {lab=switch0_p}
C {lab_pin.sym} 100 3830 3 0 {name=l100 lab=switch0_p}
T {LSB 56 fF for a 1 % step} 150 3810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 3760 0 0 {name=R10 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
N 700 3730 700 3690 {lab=switch0_p}
C {lab_pin.sym} 700 3690 1 0 {name=l101 lab=switch0_p}
N 700 3790 700 3830 {lab=bias0}
C {lab_pin.sym} 700 3830 3 0 {name=l102 lab=bias0}
T {31 kohm, little load on the tank} 750 3810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 3760 0 0 {name=C12 w=6.1u l=6.1u model=cap_cmim spiceprefix=X m=1}
N 1300 3730 1300 3690 {lab=tank_n}
C {lab_pin.sym} 1300 3690 1 0 {name=l103 lab=tank_n}
N 1300 3790 1300 3830 {lab=switch0_n}
C {lab_pin.sym} 1300 3830 3 0 {name=l104 lab=switch0_n}
C {sg13g2_pr/rppd.sym} 1900 3760 0 0 {name=R11 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1900 3730 1900 3690 {lab=switch0_n}
C {lab_pin.sym} 1900 3690 1 0 {name=l105 lab=switch0_n}
N 1900 3790 1900 3830 {lab=bias0}
C {lab_pin.sym} 1900 3830 3 0 {name=l106 lab=bias0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 3760 0 0 {name=M10 w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2520 3730 2520 3690 {lab=switch0_p}
C {lab_pin.sym} 2520 3690 1 0 {name=l107 lab=switch0_p}
N 2480 3760 2440 3760 {lab=gate0}
C {lab_pin.sym} 2440 3760 0 0 {name=l108 lab=gate0}
N 2520 3790 2520 3830 {lab=switch0_n}
C {lab_pin.sym} 2520 3830 3 0 {name=l109 lab=switch0_n}
N 2520 3760 2640 3760 {lab=vss}
C {lab_pin.sym} 2640 3760 0 1 {name=l110 lab=vss}
T {Q 40 when on} 2550 3810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 3760 0 0 {name=M11 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3120 3730 3120 3690 {lab=gate0}
C {lab_pin.sym} 3120 3690 1 0 {name=l111 lab=gate0}
N 3080 3760 3040 3760 {lab=band0}
C {lab_pin.sym} 3040 3760 0 0 {name=l112 lab=band0}
N 3120 3790 3120 3830 {lab=vss}
C {lab_pin.sym} 3120 3830 3 0 {name=l113 lab=vss}
N 3120 3760 3240 3760 {lab=vss}
C {lab_pin.sym} 3240 3760 0 1 {name=l114 lab=vss}
T {minimum inverter, a high bit opens its switch} 3150 3810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 3760 0 0 {name=M12 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3720 3730 3720 3690 {lab=vdd}
C {lab_pin.sym} 3720 3690 1 0 {name=l115 lab=vdd}
N 3680 3760 3640 3760 {lab=band0}
C {lab_pin.sym} 3640 3760 0 0 {name=l116 lab=band0}
N 3720 3790 3720 3830 {lab=gate0}
C {lab_pin.sym} 3720 3830 3 0 {name=l117 lab=gate0}
N 3720 3760 3840 3760 {lab=vdd}
C {lab_pin.sym} 3840 3760 0 1 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 3760 0 0 {name=M13 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4320 3730 4320 3690 {lab=bias0}
C {lab_pin.sym} 4320 3690 1 0 {name=l119 lab=bias0}
N 4280 3760 4240 3760 {lab=gate0}
C {lab_pin.sym} 4240 3760 0 0 {name=l120 lab=gate0}
N 4320 3790 4320 3830 {lab=vss}
C {lab_pin.sym} 4320 3830 3 0 {name=l121 lab=vss}
N 4320 3760 4440 3760 {lab=vss}
C {lab_pin.sym} 4440 3760 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 3760 0 0 {name=M14 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4920 3730 4920 3690 {lab=bank_off}
C {lab_pin.sym} 4920 3690 1 0 {name=l123 lab=bank_off}
N 4880 3760 4840 3760 {lab=gate0}
C {lab_pin.sym} 4840 3760 0 0 {name=l124 lab=gate0}
N 4920 3790 4920 3830 {lab=bias0}
C {lab_pin.sym} 4920 3830 3 0 {name=l125 lab=bias0}
N 4920 3760 5040 3760 {lab=vdd}
C {lab_pin.sym} 5040 3760 0 1 {name=l126 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 100 4140 0 0 {name=C13 w=8.627u l=8.627u model=cap_cmim spiceprefix=X m=1}
N 100 4110 100 4070 {lab=tank_p}
C {lab_pin.sym} 100 4070 1 0 {name=l127 lab=tank_p}
N 100 4170 100 4210 {lab=switch1_p}
C {lab_pin.sym} 100 4210 3 0 {name=l128 lab=switch1_p}
T {2x LSB} 150 4190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 4140 0 0 {name=R12 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
N 700 4110 700 4070 {lab=switch1_p}
C {lab_pin.sym} 700 4070 1 0 {name=l129 lab=switch1_p}
N 700 4170 700 4210 {lab=bias1}
C {lab_pin.sym} 700 4210 3 0 {name=l130 lab=bias1}
C {sg13g2_pr/cap_cmim.sym} 1300 4140 0 0 {name=C14 w=8.627u l=8.627u model=cap_cmim spiceprefix=X m=1}
N 1300 4110 1300 4070 {lab=tank_n}
C {lab_pin.sym} 1300 4070 1 0 {name=l131 lab=tank_n}
N 1300 4170 1300 4210 {lab=switch1_n}
C {lab_pin.sym} 1300 4210 3 0 {name=l132 lab=switch1_n}
C {sg13g2_pr/rppd.sym} 1900 4140 0 0 {name=R13 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1900 4110 1900 4070 {lab=switch1_n}
C {lab_pin.sym} 1900 4070 1 0 {name=l133 lab=switch1_n}
N 1900 4170 1900 4210 {lab=bias1}
C {lab_pin.sym} 1900 4210 3 0 {name=l134 lab=bias1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 4140 0 0 {name=M15 w=32u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2520 4110 2520 4070 {lab=switch1_p}
C {lab_pin.sym} 2520 4070 1 0 {name=l135 lab=switch1_p}
N 2480 4140 2440 4140 {lab=gate1}
C {lab_pin.sym} 2440 4140 0 0 {name=l136 lab=gate1}
N 2520 4170 2520 4210 {lab=switch1_n}
C {lab_pin.sym} 2520 4210 3 0 {name=l137 lab=switch1_n}
N 2520 4140 2640 4140 {lab=vss}
C {lab_pin.sym} 2640 4140 0 1 {name=l138 lab=vss}
T {2x} 2550 4190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 4140 0 0 {name=M16 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3120 4110 3120 4070 {lab=gate1}
C {lab_pin.sym} 3120 4070 1 0 {name=l139 lab=gate1}
N 3080 4140 3040 4140 {lab=band1}
C {lab_pin.sym} 3040 4140 0 0 {name=l140 lab=band1}
N 3120 4170 3120 4210 {lab=vss}
C {lab_pin.sym} 3120 4210 3 0 {name=l141 lab=vss}
N 3120 4140 3240 4140 {lab=vss}
C {lab_pin.sym} 3240 4140 0 1 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 4140 0 0 {name=M17 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3720 4110 3720 4070 {lab=vdd}
C {lab_pin.sym} 3720 4070 1 0 {name=l143 lab=vdd}
N 3680 4140 3640 4140 {lab=band1}
C {lab_pin.sym} 3640 4140 0 0 {name=l144 lab=band1}
N 3720 4170 3720 4210 {lab=gate1}
C {lab_pin.sym} 3720 4210 3 0 {name=l145 lab=gate1}
N 3720 4140 3840 4140 {lab=vdd}
C {lab_pin.sym} 3840 4140 0 1 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 4140 0 0 {name=M18 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4320 4110 4320 4070 {lab=bias1}
C {lab_pin.sym} 4320 4070 1 0 {name=l147 lab=bias1}
N 4280 4140 4240 4140 {lab=gate1}
C {lab_pin.sym} 4240 4140 0 0 {name=l148 lab=gate1}
N 4320 4170 4320 4210 {lab=vss}
C {lab_pin.sym} 4320 4210 3 0 {name=l149 lab=vss}
N 4320 4140 4440 4140 {lab=vss}
C {lab_pin.sym} 4440 4140 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 4140 0 0 {name=M19 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4920 4110 4920 4070 {lab=bank_off}
C {lab_pin.sym} 4920 4070 1 0 {name=l151 lab=bank_off}
N 4880 4140 4840 4140 {lab=gate1}
C {lab_pin.sym} 4840 4140 0 0 {name=l152 lab=gate1}
N 4920 4170 4920 4210 {lab=bias1}
C {lab_pin.sym} 4920 4210 3 0 {name=l153 lab=bias1}
N 4920 4140 5040 4140 {lab=vdd}
C {lab_pin.sym} 5040 4140 0 1 {name=l154 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 100 4520 0 0 {name=C15 w=12.2u l=12.2u model=cap_cmim spiceprefix=X m=1}
N 100 4490 100 4450 {lab=tank_p}
C {lab_pin.sym} 100 4450 1 0 {name=l155 lab=tank_p}
N 100 4550 100 4590 {lab=switch2_p}
C {lab_pin.sym} 100 4590 3 0 {name=l156 lab=switch2_p}
T {4x LSB} 150 4570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 4520 0 0 {name=R14 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
N 700 4490 700 4450 {lab=switch2_p}
C {lab_pin.sym} 700 4450 1 0 {name=l157 lab=switch2_p}
N 700 4550 700 4590 {lab=bias2}
C {lab_pin.sym} 700 4590 3 0 {name=l158 lab=bias2}
C {sg13g2_pr/cap_cmim.sym} 1300 4520 0 0 {name=C16 w=12.2u l=12.2u model=cap_cmim spiceprefix=X m=1}
N 1300 4490 1300 4450 {lab=tank_n}
C {lab_pin.sym} 1300 4450 1 0 {name=l159 lab=tank_n}
N 1300 4550 1300 4590 {lab=switch2_n}
C {lab_pin.sym} 1300 4590 3 0 {name=l160 lab=switch2_n}
C {sg13g2_pr/rppd.sym} 1900 4520 0 0 {name=R15 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1900 4490 1900 4450 {lab=switch2_n}
C {lab_pin.sym} 1900 4450 1 0 {name=l161 lab=switch2_n}
N 1900 4550 1900 4590 {lab=bias2}
C {lab_pin.sym} 1900 4590 3 0 {name=l162 lab=bias2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 4520 0 0 {name=M20 w=64u l=0.13u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2520 4490 2520 4450 {lab=switch2_p}
C {lab_pin.sym} 2520 4450 1 0 {name=l163 lab=switch2_p}
N 2480 4520 2440 4520 {lab=gate2}
C {lab_pin.sym} 2440 4520 0 0 {name=l164 lab=gate2}
N 2520 4550 2520 4590 {lab=switch2_n}
C {lab_pin.sym} 2520 4590 3 0 {name=l165 lab=switch2_n}
N 2520 4520 2640 4520 {lab=vss}
C {lab_pin.sym} 2640 4520 0 1 {name=l166 lab=vss}
T {4x} 2550 4570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 4520 0 0 {name=M21 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3120 4490 3120 4450 {lab=gate2}
C {lab_pin.sym} 3120 4450 1 0 {name=l167 lab=gate2}
N 3080 4520 3040 4520 {lab=band2}
C {lab_pin.sym} 3040 4520 0 0 {name=l168 lab=band2}
N 3120 4550 3120 4590 {lab=vss}
C {lab_pin.sym} 3120 4590 3 0 {name=l169 lab=vss}
N 3120 4520 3240 4520 {lab=vss}
C {lab_pin.sym} 3240 4520 0 1 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 4520 0 0 {name=M22 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3720 4490 3720 4450 {lab=vdd}
C {lab_pin.sym} 3720 4450 1 0 {name=l171 lab=vdd}
N 3680 4520 3640 4520 {lab=band2}
C {lab_pin.sym} 3640 4520 0 0 {name=l172 lab=band2}
N 3720 4550 3720 4590 {lab=gate2}
C {lab_pin.sym} 3720 4590 3 0 {name=l173 lab=gate2}
N 3720 4520 3840 4520 {lab=vdd}
C {lab_pin.sym} 3840 4520 0 1 {name=l174 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 4520 0 0 {name=M23 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4320 4490 4320 4450 {lab=bias2}
C {lab_pin.sym} 4320 4450 1 0 {name=l175 lab=bias2}
N 4280 4520 4240 4520 {lab=gate2}
C {lab_pin.sym} 4240 4520 0 0 {name=l176 lab=gate2}
N 4320 4550 4320 4590 {lab=vss}
C {lab_pin.sym} 4320 4590 3 0 {name=l177 lab=vss}
N 4320 4520 4440 4520 {lab=vss}
C {lab_pin.sym} 4440 4520 0 1 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 4520 0 0 {name=M24 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4920 4490 4920 4450 {lab=bank_off}
C {lab_pin.sym} 4920 4450 1 0 {name=l179 lab=bank_off}
N 4880 4520 4840 4520 {lab=gate2}
C {lab_pin.sym} 4840 4520 0 0 {name=l180 lab=gate2}
N 4920 4550 4920 4590 {lab=bias2}
C {lab_pin.sym} 4920 4590 3 0 {name=l181 lab=bias2}
N 4920 4520 5040 4520 {lab=vdd}
C {lab_pin.sym} 5040 4520 0 1 {name=l182 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 100 4900 0 0 {name=C17 w=17.25u l=17.25u model=cap_cmim spiceprefix=X m=1}
N 100 4870 100 4830 {lab=tank_p}
C {lab_pin.sym} 100 4830 1 0 {name=l183 lab=tank_p}
N 100 4930 100 4970 {lab=switch3_p}
C {lab_pin.sym} 100 4970 3 0 {name=l184 lab=switch3_p}
T {8x LSB} 150 4950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 4900 0 0 {name=R16 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
N 700 4870 700 4830 {lab=switch3_p}
C {lab_pin.sym} 700 4830 1 0 {name=l185 lab=switch3_p}
N 700 4930 700 4970 {lab=bias3}
C {lab_pin.sym} 700 4970 3 0 {name=l186 lab=bias3}
C {sg13g2_pr/cap_cmim.sym} 1300 4900 0 0 {name=C18 w=17.25u l=17.25u model=cap_cmim spiceprefix=X m=1}
N 1300 4870 1300 4830 {lab=tank_n}
C {lab_pin.sym} 1300 4830 1 0 {name=l187 lab=tank_n}
N 1300 4930 1300 4970 {lab=switch3_n}
C {lab_pin.sym} 1300 4970 3 0 {name=l188 lab=switch3_n}
C {sg13g2_pr/rppd.sym} 1900 4900 0 0 {name=R17 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1900 4870 1900 4830 {lab=switch3_n}
C {lab_pin.sym} 1900 4830 1 0 {name=l189 lab=switch3_n}
N 1900 4930 1900 4970 {lab=bias3}
C {lab_pin.sym} 1900 4970 3 0 {name=l190 lab=bias3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 4900 0 0 {name=M25 w=128u l=0.13u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2520 4870 2520 4830 {lab=switch3_p}
C {lab_pin.sym} 2520 4830 1 0 {name=l191 lab=switch3_p}
N 2480 4900 2440 4900 {lab=gate3}
C {lab_pin.sym} 2440 4900 0 0 {name=l192 lab=gate3}
N 2520 4930 2520 4970 {lab=switch3_n}
C {lab_pin.sym} 2520 4970 3 0 {name=l193 lab=switch3_n}
N 2520 4900 2640 4900 {lab=vss}
C {lab_pin.sym} 2640 4900 0 1 {name=l194 lab=vss}
T {8x} 2550 4950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 4900 0 0 {name=M26 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3120 4870 3120 4830 {lab=gate3}
C {lab_pin.sym} 3120 4830 1 0 {name=l195 lab=gate3}
N 3080 4900 3040 4900 {lab=band3}
C {lab_pin.sym} 3040 4900 0 0 {name=l196 lab=band3}
N 3120 4930 3120 4970 {lab=vss}
C {lab_pin.sym} 3120 4970 3 0 {name=l197 lab=vss}
N 3120 4900 3240 4900 {lab=vss}
C {lab_pin.sym} 3240 4900 0 1 {name=l198 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 4900 0 0 {name=M27 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3720 4870 3720 4830 {lab=vdd}
C {lab_pin.sym} 3720 4830 1 0 {name=l199 lab=vdd}
N 3680 4900 3640 4900 {lab=band3}
C {lab_pin.sym} 3640 4900 0 0 {name=l200 lab=band3}
N 3720 4930 3720 4970 {lab=gate3}
C {lab_pin.sym} 3720 4970 3 0 {name=l201 lab=gate3}
N 3720 4900 3840 4900 {lab=vdd}
C {lab_pin.sym} 3840 4900 0 1 {name=l202 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 4900 0 0 {name=M28 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4320 4870 4320 4830 {lab=bias3}
C {lab_pin.sym} 4320 4830 1 0 {name=l203 lab=bias3}
N 4280 4900 4240 4900 {lab=gate3}
C {lab_pin.sym} 4240 4900 0 0 {name=l204 lab=gate3}
N 4320 4930 4320 4970 {lab=vss}
C {lab_pin.sym} 4320 4970 3 0 {name=l205 lab=vss}
N 4320 4900 4440 4900 {lab=vss}
C {lab_pin.sym} 4440 4900 0 1 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 4900 0 0 {name=M29 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4920 4870 4920 4830 {lab=bank_off}
C {lab_pin.sym} 4920 4830 1 0 {name=l207 lab=bank_off}
N 4880 4900 4840 4900 {lab=gate3}
C {lab_pin.sym} 4840 4900 0 0 {name=l208 lab=gate3}
N 4920 4930 4920 4970 {lab=bias3}
C {lab_pin.sym} 4920 4970 3 0 {name=l209 lab=bias3}
N 4920 4900 5040 4900 {lab=vdd}
C {lab_pin.sym} 5040 4900 0 1 {name=l210 lab=vdd}
T {FIXED AND WIRE LOADS} 0 5280 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 100 5460 0 0 {name=C19 w=22.33u l=22.33u model=cap_cmim spiceprefix=X m=1}
N 100 5430 100 5390 {lab=tank_p}
C {lab_pin.sym} 100 5390 1 0 {name=l211 lab=tank_p}
N 100 5490 100 5530 {lab=tank_n}
C {lab_pin.sym} 100 5530 3 0 {name=l212 lab=tank_n}
T {fixed part of the 1.24 pF, 4 fF more for the 0.18 % that the 4 kohm gate bias adds} 150 5510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 5460 0 0 {name=C20 C=6f model=cparasitic spiceprefix=X}
N 700 5430 700 5390 {lab=tank_p}
C {lab_pin.sym} 700 5390 1 0 {name=l213 lab=tank_p}
N 700 5490 700 5530 {lab=vss}
C {lab_pin.sym} 700 5530 3 0 {name=l214 lab=vss}
T {tank nets across the bank} 750 5510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 5460 0 0 {name=C21 C=6f model=cparasitic spiceprefix=X}
N 1300 5430 1300 5390 {lab=tank_n}
C {lab_pin.sym} 1300 5390 1 0 {name=l215 lab=tank_n}
N 1300 5490 1300 5530 {lab=vss}
C {lab_pin.sym} 1300 5530 3 0 {name=l216 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 5460 0 0 {name=C22 C=2f model=cparasitic spiceprefix=X}
N 1900 5430 1900 5390 {lab=base_p}
C {lab_pin.sym} 1900 5390 1 0 {name=l217 lab=base_p}
N 1900 5490 1900 5530 {lab=vss}
C {lab_pin.sym} 1900 5530 3 0 {name=l218 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2500 5460 0 0 {name=C23 C=2f model=cparasitic spiceprefix=X}
N 2500 5430 2500 5390 {lab=base_n}
C {lab_pin.sym} 2500 5390 1 0 {name=l219 lab=base_n}
N 2500 5490 2500 5530 {lab=vss}
C {lab_pin.sym} 2500 5530 3 0 {name=l220 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3100 5460 0 0 {name=C24 C=3f model=cparasitic spiceprefix=X}
N 3100 5430 3100 5390 {lab=vctrl}
C {lab_pin.sym} 3100 5390 1 0 {name=l221 lab=vctrl}
N 3100 5490 3100 5530 {lab=vss}
C {lab_pin.sym} 3100 5530 3 0 {name=l222 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3100 2060 0 0 {name=C25 w=34u l=34u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 3100 2030 0 0 {name=l223 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 3100 2090 0 0 {name=l224 sig_type=std_logic lab=vss}
T {1.74 pF returns the varactors' 6.4 GHz current here and keeps the loop's C2 within 2.5 pF at slow} 3170 1990 0 0 0.2 0.2 {}
