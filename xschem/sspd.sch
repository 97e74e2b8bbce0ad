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
C {ipin.sym} -200 340 0 0 {name=p5 lab=sample_clock}
C {iopin.sym} -200 400 0 0 {name=p6 lab=ibias}
C {ipin.sym} -200 460 0 0 {name=p7 lab=vcm}
C {ipin.sym} -200 520 0 0 {name=p8 lab=enable}
C {iopin.sym} -200 580 0 0 {name=p9 lab=vctrl}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CCP w=11.5u l=11.5u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 200 170 0 0 {name=l1 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 200 230 0 0 {name=l2 sig_type=std_logic lab=track_p}
T {200 fF, keeps 0.75 of the buffer slope} 270 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 200 0 0 {name=RXP w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 170 0 0 {name=l3 sig_type=std_logic lab=track_p}
C {lab_pin.sym} 620 230 0 0 {name=l4 sig_type=std_logic lab=vcm}
T {10 kOhm, 2.6 ns, so little of one sample is left at the next} 690 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MSP w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l5 sig_type=std_logic lab=track_p}
C {lab_pin.sym} 1020 200 0 0 {name=l6 sig_type=std_logic lab=sample_clock}
C {lab_pin.sym} 1060 230 0 1 {name=l7 sig_type=std_logic lab=hold_p}
C {lab_pin.sym} 1060 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {about 10 ps with the hold node} 1110 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 200 0 0 {name=CHP w=4.5u l=4.5u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1460 170 0 0 {name=l9 sig_type=std_logic lab=hold_p}
C {lab_pin.sym} 1460 230 0 0 {name=l10 sig_type=std_logic lab=vss}
T {30 fF, with the gm gate kT/C near 40 fs} 1530 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 200 0 0 {name=MHP w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 170 0 1 {name=l11 sig_type=std_logic lab=hold_p}
C {lab_pin.sym} 1860 200 0 0 {name=l12 sig_type=std_logic lab=clock_bar}
C {lab_pin.sym} 1900 230 0 1 {name=l13 sig_type=std_logic lab=hold_p}
C {lab_pin.sym} 1900 200 0 1 {name=l14 sig_type=std_logic lab=vss}
T {half of MSP, takes back the signal part of its charge} 1950 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 200 0 0 {name=MDP w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 170 0 1 {name=l15 sig_type=std_logic lab=track_p}
C {lab_pin.sym} 2280 200 0 0 {name=l16 sig_type=std_logic lab=clock_bar}
C {lab_pin.sym} 2320 230 0 1 {name=l17 sig_type=std_logic lab=dummy_p}
C {lab_pin.sym} 2320 200 0 1 {name=l18 sig_type=std_logic lab=vss}
T {dummy tracks while the sampler holds} 2370 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2720 200 0 0 {name=CDP w=5.2u l=5.2u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2720 170 0 0 {name=l19 sig_type=std_logic lab=dummy_p}
C {lab_pin.sym} 2720 230 0 0 {name=l20 sig_type=std_logic lab=vss}
T {hold cap plus the gm gate} 2790 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3140 200 0 0 {name=CCN w=11.5u l=11.5u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 3140 170 0 0 {name=l21 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 3140 230 0 0 {name=l22 sig_type=std_logic lab=track_n}
T {as CCP} 3210 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 520 0 0 {name=RXN w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 490 0 0 {name=l23 sig_type=std_logic lab=track_n}
C {lab_pin.sym} 200 550 0 0 {name=l24 sig_type=std_logic lab=vcm}
T {as RXP} 270 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 520 0 0 {name=MSN w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 490 0 1 {name=l25 sig_type=std_logic lab=track_n}
C {lab_pin.sym} 600 520 0 0 {name=l26 sig_type=std_logic lab=sample_clock}
C {lab_pin.sym} 640 550 0 1 {name=l27 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 640 520 0 1 {name=l28 sig_type=std_logic lab=vss}
T {as MSP} 690 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 520 0 0 {name=CHN w=4.5u l=4.5u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1040 490 0 0 {name=l29 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 1040 550 0 0 {name=l30 sig_type=std_logic lab=vss}
T {as CHP} 1110 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 520 0 0 {name=MHN w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 490 0 1 {name=l31 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 1440 520 0 0 {name=l32 sig_type=std_logic lab=clock_bar}
C {lab_pin.sym} 1480 550 0 1 {name=l33 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 1480 520 0 1 {name=l34 sig_type=std_logic lab=vss}
T {as MHP} 1530 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 520 0 0 {name=MDN w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 490 0 1 {name=l35 sig_type=std_logic lab=track_n}
C {lab_pin.sym} 1860 520 0 0 {name=l36 sig_type=std_logic lab=clock_bar}
C {lab_pin.sym} 1900 550 0 1 {name=l37 sig_type=std_logic lab=dummy_n}
C {lab_pin.sym} 1900 520 0 1 {name=l38 sig_type=std_logic lab=vss}
T {as MDP} 1950 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 520 0 0 {name=CDN w=5.2u l=5.2u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2300 490 0 0 {name=l39 sig_type=std_logic lab=dummy_n}
C {lab_pin.sym} 2300 550 0 0 {name=l40 sig_type=std_logic lab=vss}
T {as CDP} 2370 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 520 0 0 {name=MCKP w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 490 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2700 520 0 0 {name=l42 sig_type=std_logic lab=sample_clock}
C {lab_pin.sym} 2740 550 0 1 {name=l43 sig_type=std_logic lab=clock_bar}
C {lab_pin.sym} 2740 520 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {drives the dummy switches} 2790 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 520 0 0 {name=MCKN w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 490 0 1 {name=l45 sig_type=std_logic lab=clock_bar}
C {lab_pin.sym} 3120 520 0 0 {name=l46 sig_type=std_logic lab=sample_clock}
C {lab_pin.sym} 3160 550 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3160 520 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 840 0 0 {name=CVCM w=20u l=20u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 200 810 0 0 {name=l49 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 200 870 0 0 {name=l50 sig_type=std_logic lab=vss}
T {0.6 pF quiets vcm} 270 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 840 0 0 {name=MBN w=10u l=1u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 810 0 1 {name=l51 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 600 840 0 0 {name=l52 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 640 870 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 840 0 1 {name=l54 sig_type=std_logic lab=vss}
T {takes ibias, ten units} 690 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 840 0 0 {name=MBN2 w=2u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 810 0 1 {name=l55 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1020 840 0 0 {name=l56 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1060 870 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 840 0 1 {name=l58 sig_type=std_logic lab=vss}
T {two units, 10 uA} 1110 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 840 0 0 {name=MBP w=8u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 810 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 840 0 0 {name=l60 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1480 870 0 1 {name=l61 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1480 840 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {two pmos units} 1530 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 840 0 0 {name=MBC w=32u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 810 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 840 0 0 {name=l64 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1900 870 0 1 {name=l65 sig_type=std_logic lab=cascode_n}
C {lab_pin.sym} 1900 840 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {40 uA, so vcn holds while it feeds switch gates} 1950 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 840 0 0 {name=MCG w=16u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 810 0 1 {name=l67 sig_type=std_logic lab=cascode_n}
C {lab_pin.sym} 2280 840 0 0 {name=l68 sig_type=std_logic lab=cascode_n}
C {lab_pin.sym} 2320 870 0 1 {name=l69 sig_type=std_logic lab=cascode_n_foot}
C {lab_pin.sym} 2320 840 0 1 {name=l70 sig_type=std_logic lab=vss}
T {eight mirror units} 2370 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2720 840 0 0 {name=RCN w=1e-6 l=11.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2720 810 0 0 {name=l71 sig_type=std_logic lab=cascode_n_foot}
C {lab_pin.sym} 2720 870 0 0 {name=l72 sig_type=std_logic lab=vss}
T {3 kOhm lifts vcn 0.12 V over a VGS} 2790 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3140 840 0 0 {name=CBN w=51.6u l=51.6u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 3140 810 0 0 {name=l73 sig_type=std_logic lab=cascode_n}
C {lab_pin.sym} 3140 870 0 0 {name=l74 sig_type=std_logic lab=vss}
T {4 pF} 3210 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1160 0 0 {name=MBC2 w=8u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1130 0 1 {name=l75 sig_type=std_logic lab=cascode_p}
C {lab_pin.sym} 180 1160 0 0 {name=l76 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 1190 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1160 0 1 {name=l78 sig_type=std_logic lab=vss}
T {40 uA out of the pmos cascode bias} 270 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1160 0 0 {name=MPG w=32u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1130 0 1 {name=l79 sig_type=std_logic lab=cascode_p_head}
C {lab_pin.sym} 600 1160 0 0 {name=l80 sig_type=std_logic lab=cascode_p}
C {lab_pin.sym} 640 1190 0 1 {name=l81 sig_type=std_logic lab=cascode_p}
C {lab_pin.sym} 640 1160 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {eight mirror units} 690 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1160 0 0 {name=RCP w=1e-6 l=11.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1130 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 1190 0 0 {name=l84 sig_type=std_logic lab=cascode_p_head}
T {as RCN} 1110 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 1160 0 0 {name=CBP w=51.6u l=51.6u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1460 1130 0 0 {name=l85 sig_type=std_logic lab=cascode_p}
C {lab_pin.sym} 1460 1190 0 0 {name=l86 sig_type=std_logic lab=vdd}
T {4 pF} 1530 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1160 0 0 {name=MTP w=8u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1130 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 1160 0 0 {name=l88 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1900 1190 0 1 {name=l89 sig_type=std_logic lab=gm_source_p}
C {lab_pin.sym} 1900 1160 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {two units, 10 uA a side} 1950 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1160 0 0 {name=MTN w=8u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1130 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 1160 0 0 {name=l92 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 2320 1190 0 1 {name=l93 sig_type=std_logic lab=gm_source_n}
C {lab_pin.sym} 2320 1160 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {as MTP} 2370 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 1160 0 0 {name=MIP w=6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 1130 0 1 {name=l95 sig_type=std_logic lab=gm_source_p}
C {lab_pin.sym} 2700 1160 0 0 {name=l96 sig_type=std_logic lab=hold_p}
C {lab_pin.sym} 2740 1190 0 1 {name=l97 sig_type=std_logic lab=gm_drain_p}
C {lab_pin.sym} 2740 1160 0 1 {name=l98 sig_type=std_logic lab=gm_source_p}
T {own well on its source, so no body effect in GM} 2790 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 1160 0 0 {name=MIN w=6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 1130 0 1 {name=l99 sig_type=std_logic lab=gm_source_n}
C {lab_pin.sym} 3120 1160 0 0 {name=l100 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 3160 1190 0 1 {name=l101 sig_type=std_logic lab=gm_drain_n}
C {lab_pin.sym} 3160 1160 0 1 {name=l102 sig_type=std_logic lab=gm_source_n}
T {as MIP} 3210 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1480 0 0 {name=RDEG w=0.5e-6 l=245e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1450 0 0 {name=l103 sig_type=std_logic lab=gm_source_p}
C {lab_pin.sym} 200 1510 0 0 {name=l104 sig_type=std_logic lab=gm_source_n}
T {126 kOhm, GM near 1/RDEG, short for a fast RC} 270 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1480 0 0 {name=MCLP w=8u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1450 0 1 {name=l105 sig_type=std_logic lab=gm_drain_p}
C {lab_pin.sym} 600 1480 0 0 {name=l106 sig_type=std_logic lab=cascode_n}
C {lab_pin.sym} 640 1510 0 1 {name=l107 sig_type=std_logic lab=diode_p}
C {lab_pin.sym} 640 1480 0 1 {name=l108 sig_type=std_logic lab=vss}
T {low-voltage cascode, two units} 690 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1480 0 0 {name=MLP w=4u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1450 0 1 {name=l109 sig_type=std_logic lab=diode_p}
C {lab_pin.sym} 1020 1480 0 0 {name=l110 sig_type=std_logic lab=gm_drain_p}
C {lab_pin.sym} 1060 1510 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1480 0 1 {name=l112 sig_type=std_logic lab=vss}
T {two units} 1110 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1480 0 0 {name=MCLN w=8u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1450 0 1 {name=l113 sig_type=std_logic lab=gm_drain_n}
C {lab_pin.sym} 1440 1480 0 0 {name=l114 sig_type=std_logic lab=cascode_n}
C {lab_pin.sym} 1480 1510 0 1 {name=l115 sig_type=std_logic lab=diode_n}
C {lab_pin.sym} 1480 1480 0 1 {name=l116 sig_type=std_logic lab=vss}
T {as MCLP} 1530 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1480 0 0 {name=MLN w=4u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1450 0 1 {name=l117 sig_type=std_logic lab=diode_n}
C {lab_pin.sym} 1860 1480 0 0 {name=l118 sig_type=std_logic lab=gm_drain_n}
C {lab_pin.sym} 1900 1510 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 1480 0 1 {name=l120 sig_type=std_logic lab=vss}
T {as MLP} 1950 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1480 0 0 {name=MX w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1450 0 1 {name=l121 sig_type=std_logic lab=copy_foot}
C {lab_pin.sym} 2280 1480 0 0 {name=l122 sig_type=std_logic lab=gm_drain_p}
C {lab_pin.sym} 2320 1510 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 1480 0 1 {name=l124 sig_type=std_logic lab=vss}
T {one unit, p side turned up by the pmos mirror} 2370 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 1480 0 0 {name=MCX w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 1450 0 1 {name=l125 sig_type=std_logic lab=source_mirror}
C {lab_pin.sym} 2700 1480 0 0 {name=l126 sig_type=std_logic lab=cascode_n}
C {lab_pin.sym} 2740 1510 0 1 {name=l127 sig_type=std_logic lab=copy_foot}
C {lab_pin.sym} 2740 1480 0 1 {name=l128 sig_type=std_logic lab=vss}
T {cascode unit} 2790 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 1480 0 0 {name=MPD w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 1450 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3120 1480 0 0 {name=l130 sig_type=std_logic lab=source_mirror}
C {lab_pin.sym} 3160 1510 0 1 {name=l131 sig_type=std_logic lab=source_mirror_head}
C {lab_pin.sym} 3160 1480 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {pmos mirror unit} 3210 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1800 0 0 {name=MCPD w=8u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=l133 sig_type=std_logic lab=source_mirror_head}
C {lab_pin.sym} 180 1800 0 0 {name=l134 sig_type=std_logic lab=cascode_p}
C {lab_pin.sym} 220 1830 0 1 {name=l135 sig_type=std_logic lab=source_mirror}
C {lab_pin.sym} 220 1800 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {pmos cascode unit} 270 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1800 0 0 {name=MSRC w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1770 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1800 0 0 {name=l138 sig_type=std_logic lab=source_mirror}
C {lab_pin.sym} 640 1830 0 1 {name=l139 sig_type=std_logic lab=source_head}
C {lab_pin.sym} 640 1800 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {sources the p side current} 690 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1800 0 0 {name=MSNK w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 1 {name=l141 sig_type=std_logic lab=sink_foot}
C {lab_pin.sym} 1020 1800 0 0 {name=l142 sig_type=std_logic lab=gm_drain_n}
C {lab_pin.sym} 1060 1830 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1800 0 1 {name=l144 sig_type=std_logic lab=vss}
T {sinks the n side current} 1110 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1800 0 0 {name=MENP w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1770 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 1800 0 0 {name=l146 sig_type=std_logic lab=enable}
C {lab_pin.sym} 1480 1830 0 1 {name=l147 sig_type=std_logic lab=enable_bar}
C {lab_pin.sym} 1480 1800 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {enable low holds the pump parked} 1530 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1800 0 0 {name=MENN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1770 0 1 {name=l149 sig_type=std_logic lab=enable_bar}
C {lab_pin.sym} 1860 1800 0 0 {name=l150 sig_type=std_logic lab=enable}
C {lab_pin.sym} 1900 1830 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 1800 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1800 0 0 {name=MPUPA w=2.4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1770 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 1800 0 0 {name=l154 sig_type=std_logic lab=sample_clock}
C {lab_pin.sym} 2320 1830 0 1 {name=l155 sig_type=std_logic lab=pu_mid}
C {lab_pin.sym} 2320 1800 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {on in the hold phase while enabled} 2370 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 1800 0 0 {name=MPUPB w=2.4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 1770 0 1 {name=l157 sig_type=std_logic lab=pu_mid}
C {lab_pin.sym} 2700 1800 0 0 {name=l158 sig_type=std_logic lab=enable_bar}
C {lab_pin.sym} 2740 1830 0 1 {name=l159 sig_type=std_logic lab=pump_on}
C {lab_pin.sym} 2740 1800 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 1800 0 0 {name=MPUNA w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 1770 0 1 {name=l161 sig_type=std_logic lab=pump_on}
C {lab_pin.sym} 3120 1800 0 0 {name=l162 sig_type=std_logic lab=sample_clock}
C {lab_pin.sym} 3160 1830 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3160 1800 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2120 0 0 {name=MPUNB w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2090 0 1 {name=l165 sig_type=std_logic lab=pump_on}
C {lab_pin.sym} 180 2120 0 0 {name=l166 sig_type=std_logic lab=enable_bar}
C {lab_pin.sym} 220 2150 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2120 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2120 0 0 {name=MPBP w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2090 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 2120 0 0 {name=l170 sig_type=std_logic lab=pump_on}
C {lab_pin.sym} 640 2150 0 1 {name=l171 sig_type=std_logic lab=pump_on_bar}
C {lab_pin.sym} 640 2120 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {complement for the drivers} 690 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2120 0 0 {name=MPBN w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2090 0 1 {name=l173 sig_type=std_logic lab=pump_on_bar}
C {lab_pin.sym} 1020 2120 0 0 {name=l174 sig_type=std_logic lab=pump_on}
C {lab_pin.sym} 1060 2150 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 2120 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 2120 0 0 {name=MGNP w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2090 0 1 {name=l177 sig_type=std_logic lab=cascode_n}
C {lab_pin.sym} 1440 2120 0 0 {name=l178 sig_type=std_logic lab=pump_on}
C {lab_pin.sym} 1480 2150 0 1 {name=l179 sig_type=std_logic lab=switch_n}
C {lab_pin.sym} 1480 2120 0 1 {name=l180 sig_type=std_logic lab=vss}
T {passes vcn to the gate} 1530 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2120 0 0 {name=MGNN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 2090 0 1 {name=l181 sig_type=std_logic lab=switch_n}
C {lab_pin.sym} 1860 2120 0 0 {name=l182 sig_type=std_logic lab=pump_on_bar}
C {lab_pin.sym} 1900 2150 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 2120 0 1 {name=l184 sig_type=std_logic lab=vss}
T {weak, the switch lets go after the park takes over} 1950 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2120 0 0 {name=MKNP w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 2090 0 1 {name=l185 sig_type=std_logic lab=cascode_n}
C {lab_pin.sym} 2280 2120 0 0 {name=l186 sig_type=std_logic lab=pump_on_bar}
C {lab_pin.sym} 2320 2150 0 1 {name=l187 sig_type=std_logic lab=park_n}
C {lab_pin.sym} 2320 2120 0 1 {name=l188 sig_type=std_logic lab=vss}
T {passes vcn to the park gate} 2370 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 2120 0 0 {name=MKNN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 2090 0 1 {name=l189 sig_type=std_logic lab=park_n}
C {lab_pin.sym} 2700 2120 0 0 {name=l190 sig_type=std_logic lab=pump_on}
C {lab_pin.sym} 2740 2150 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 2120 0 1 {name=l192 sig_type=std_logic lab=vss}
T {weak, the park lets go after the switch takes over} 2790 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 2120 0 0 {name=MGPP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 2090 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3120 2120 0 0 {name=l194 sig_type=std_logic lab=pump_on}
C {lab_pin.sym} 3160 2150 0 1 {name=l195 sig_type=std_logic lab=switch_p}
C {lab_pin.sym} 3160 2120 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {weak, as MGNN} 3210 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2440 0 0 {name=MGPN w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2410 0 1 {name=l197 sig_type=std_logic lab=switch_p}
C {lab_pin.sym} 180 2440 0 0 {name=l198 sig_type=std_logic lab=pump_on}
C {lab_pin.sym} 220 2470 0 1 {name=l199 sig_type=std_logic lab=cascode_p}
C {lab_pin.sym} 220 2440 0 1 {name=l200 sig_type=std_logic lab=vss}
T {pulls the gate to vcp against body effect} 270 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2440 0 0 {name=MKPP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2410 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 2440 0 0 {name=l202 sig_type=std_logic lab=pump_on_bar}
C {lab_pin.sym} 640 2470 0 1 {name=l203 sig_type=std_logic lab=park_p}
C {lab_pin.sym} 640 2440 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {weak, as MKNN} 690 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2440 0 0 {name=MKPN w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2410 0 1 {name=l205 sig_type=std_logic lab=park_p}
C {lab_pin.sym} 1020 2440 0 0 {name=l206 sig_type=std_logic lab=pump_on_bar}
C {lab_pin.sym} 1060 2470 0 1 {name=l207 sig_type=std_logic lab=cascode_p}
C {lab_pin.sym} 1060 2440 0 1 {name=l208 sig_type=std_logic lab=vss}
T {as MGPN} 1110 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 2440 0 0 {name=MSWN w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2410 0 1 {name=l209 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1440 2440 0 0 {name=l210 sig_type=std_logic lab=switch_n}
C {lab_pin.sym} 1480 2470 0 1 {name=l211 sig_type=std_logic lab=sink_foot}
C {lab_pin.sym} 1480 2440 0 1 {name=l212 sig_type=std_logic lab=vss}
T {steering cascode, matches MCLP} 1530 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2440 0 0 {name=MPKN w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 2410 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 2440 0 0 {name=l214 sig_type=std_logic lab=park_n}
C {lab_pin.sym} 1900 2470 0 1 {name=l215 sig_type=std_logic lab=sink_foot}
C {lab_pin.sym} 1900 2440 0 1 {name=l216 sig_type=std_logic lab=vss}
T {as MSWN, parks the sink on vdd} 1950 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2440 0 0 {name=MSWP w=8u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 2410 0 1 {name=l217 sig_type=std_logic lab=source_head}
C {lab_pin.sym} 2280 2440 0 0 {name=l218 sig_type=std_logic lab=switch_p}
C {lab_pin.sym} 2320 2470 0 1 {name=l219 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2320 2440 0 1 {name=l220 sig_type=std_logic lab=vdd}
T {steering cascode, matches MCPD} 2370 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 2440 0 0 {name=MPKP w=8u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 2410 0 1 {name=l221 sig_type=std_logic lab=source_head}
C {lab_pin.sym} 2700 2440 0 0 {name=l222 sig_type=std_logic lab=park_p}
C {lab_pin.sym} 2740 2470 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 2440 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {as MSWP, parks the source on vss} 2790 2370 0 0 0.2 0.2 {}
