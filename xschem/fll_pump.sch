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
C {ipin.sym} -600 240 0 0 {name=p5 lab=enable}
C {iopin.sym} -600 300 0 0 {name=p6 lab=vctrl}
C {ipin.sym} -600 360 0 0 {name=p7 lab=ibias}
T {Each current source is steered either into vctrl or into vbuf, which a unity-gain buffer holds at vctrl,
so the source and sink nodes stay put and no charge stored on them reaches vctrl. The PMOS switches sit
in an n-well of their own on vbuf, so their drain on vctrl sees no junction voltage. A switch here conducts
only near the end of its gate swing, so each steering switch opens after its main switch has closed.} -600 -300 0 0 0.3 0.3 {}
T {BIAS} -200 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mbias l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {4 fingers of 4u, long for output resistance} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=Mmirror l=2u w=15.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=pbias}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vss}
T {fingers 4 % narrow for a higher drain voltage} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=Mpbias l=2u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=pbias}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vdd}
T {4 fingers of 12u, low overdrive} 980 50 0 0 0.2 0.2 {}
T {SOURCE, SINK AND STEERING SWITCHES} -200 120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=Msource l=2u w=96u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 20 290 0 1 {name=l15 lab=source}
C {lab_pin.sym} 20 260 0 1 {name=l16 lab=vdd}
T {8 fingers, 100 uA at 0.3 V headroom} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=Msink l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l17 lab=sink}
C {lab_pin.sym} 500 260 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 540 290 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 540 260 0 1 {name=l20 lab=vss}
T {8 fingers, 100 uA at 0.3 V headroom} 460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=Mup l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l21 lab=source}
C {lab_pin.sym} 1020 260 0 0 {name=l22 lab=up_main}
C {lab_pin.sym} 1060 290 0 1 {name=l23 lab=vctrl}
C {lab_pin.sym} 1060 260 0 1 {name=l24 lab=vbuf}
T {well on vbuf, no junction leakage} 980 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 260 0 0 {name=Mup_steer l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 230 0 1 {name=l25 lab=source}
C {lab_pin.sym} 1540 260 0 0 {name=l26 lab=up_steer}
C {lab_pin.sym} 1580 290 0 1 {name=l27 lab=vbuf}
C {lab_pin.sym} 1580 260 0 1 {name=l28 lab=vbuf}
T {as Mup, same drop either way} 1500 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 260 0 0 {name=Mdn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 230 0 1 {name=l29 lab=vctrl}
C {lab_pin.sym} 2060 260 0 0 {name=l30 lab=dn_main}
C {lab_pin.sym} 2100 290 0 1 {name=l31 lab=sink}
C {lab_pin.sym} 2100 260 0 1 {name=l32 lab=vss}
T {reverse gate bias when off} 2020 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 260 0 0 {name=Mdn_steer l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 230 0 1 {name=l33 lab=vbuf}
C {lab_pin.sym} 2580 260 0 0 {name=l34 lab=dn_steer}
C {lab_pin.sym} 2620 290 0 1 {name=l35 lab=sink}
C {lab_pin.sym} 2620 260 0 1 {name=l36 lab=vss}
T {as Mdn, same drop either way} 2540 310 0 0 0.2 0.2 {}
T {UP DRIVE} -200 380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=Mup_gatepa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l38 lab=up}
C {lab_pin.sym} 20 550 0 1 {name=l39 lab=up_main}
C {lab_pin.sym} 20 520 0 1 {name=l40 lab=vdd}
T {drives the 4u switch and its steering inverter} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 520 0 0 {name=Mup_gatepb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 490 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 500 520 0 0 {name=l42 lab=enable}
C {lab_pin.sym} 540 550 0 1 {name=l43 lab=up_main}
C {lab_pin.sym} 540 520 0 1 {name=l44 lab=vdd}
T {drives the 4u switch and its steering inverter} 460 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=Mup_gatena l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 1 {name=l45 lab=up_main}
C {lab_pin.sym} 1020 520 0 0 {name=l46 lab=up}
C {lab_pin.sym} 1060 550 0 1 {name=l47 lab=up_gate_mid}
C {lab_pin.sym} 1060 520 0 1 {name=l48 lab=vss}
T {drives the 4u switch and its steering inverter} 980 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 520 0 0 {name=Mup_gatenb l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 490 0 1 {name=l49 lab=up_gate_mid}
C {lab_pin.sym} 1540 520 0 0 {name=l50 lab=enable}
C {lab_pin.sym} 1580 550 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1580 520 0 1 {name=l52 lab=vss}
T {drives the 4u switch and its steering inverter} 1500 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 520 0 0 {name=Mup_steerp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 490 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 2060 520 0 0 {name=l54 lab=up_main}
C {lab_pin.sym} 2100 550 0 1 {name=l55 lab=up_steer}
C {lab_pin.sym} 2100 520 0 1 {name=l56 lab=vdd}
T {low trip, so the steering switch opens late} 2020 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 520 0 0 {name=Mup_steern l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 490 0 1 {name=l57 lab=up_steer}
C {lab_pin.sym} 2580 520 0 0 {name=l58 lab=up_main}
C {lab_pin.sym} 2620 550 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2620 520 0 1 {name=l60 lab=vss}
T {low trip, so the steering switch opens late} 2540 570 0 0 0.2 0.2 {}
T {DOWN DRIVE} -200 640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=Mdn_gatepa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l62 lab=dn}
C {lab_pin.sym} 20 810 0 1 {name=l63 lab=dn_on_b}
C {lab_pin.sym} 20 780 0 1 {name=l64 lab=vdd}
T {as the up side} -60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 780 0 0 {name=Mdn_gatepb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 750 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 500 780 0 0 {name=l66 lab=enable}
C {lab_pin.sym} 540 810 0 1 {name=l67 lab=dn_on_b}
C {lab_pin.sym} 540 780 0 1 {name=l68 lab=vdd}
T {as the up side} 460 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 780 0 0 {name=Mdn_gatena l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 750 0 1 {name=l69 lab=dn_on_b}
C {lab_pin.sym} 1020 780 0 0 {name=l70 lab=dn}
C {lab_pin.sym} 1060 810 0 1 {name=l71 lab=dn_gate_mid}
C {lab_pin.sym} 1060 780 0 1 {name=l72 lab=vss}
T {as the up side} 980 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 780 0 0 {name=Mdn_gatenb l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 750 0 1 {name=l73 lab=dn_gate_mid}
C {lab_pin.sym} 1540 780 0 0 {name=l74 lab=enable}
C {lab_pin.sym} 1580 810 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1580 780 0 1 {name=l76 lab=vss}
T {as the up side} 1500 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 780 0 0 {name=Mdn_mainp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 750 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2060 780 0 0 {name=l78 lab=dn_on_b}
C {lab_pin.sym} 2100 810 0 1 {name=l79 lab=dn_main}
C {lab_pin.sym} 2100 780 0 1 {name=l80 lab=vdd}
T {fast turn-on of the 2u switch} 2020 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 780 0 0 {name=Mdn_mainn l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 750 0 1 {name=l81 lab=dn_main}
C {lab_pin.sym} 2580 780 0 0 {name=l82 lab=dn_on_b}
C {lab_pin.sym} 2620 810 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2620 780 0 1 {name=l84 lab=vss}
T {drives the 2u switch} 2540 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=Mdn_steerp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} -20 1040 0 0 {name=l86 lab=dn_main}
C {lab_pin.sym} 20 1070 0 1 {name=l87 lab=dn_steer}
C {lab_pin.sym} 20 1040 0 1 {name=l88 lab=vdd}
T {high trip, so the steering switch opens late} -60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1040 0 0 {name=Mdn_steern l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1010 0 1 {name=l89 lab=dn_steer}
C {lab_pin.sym} 500 1040 0 0 {name=l90 lab=dn_main}
C {lab_pin.sym} 540 1070 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 540 1040 0 1 {name=l92 lab=vss}
T {high trip, so the steering switch opens late} 460 1090 0 0 0.2 0.2 {}
T {UNITY-GAIN BUFFER} -200 1160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=Mtail l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l93 lab=tail}
C {lab_pin.sym} -20 1300 0 0 {name=l94 lab=ibias}
C {lab_pin.sym} 20 1330 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l96 lab=vss}
T {12 uA} -60 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1300 0 0 {name=Min_fb l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1270 0 1 {name=l97 lab=mirror}
C {lab_pin.sym} 500 1300 0 0 {name=l98 lab=vbuf}
C {lab_pin.sym} 540 1330 0 1 {name=l99 lab=tail}
C {lab_pin.sym} 540 1300 0 1 {name=l100 lab=vss}
T {weak inversion, works down to 0.35 V} 460 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1300 0 0 {name=Min_ctrl l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1270 0 1 {name=l101 lab=first}
C {lab_pin.sym} 1020 1300 0 0 {name=l102 lab=vctrl}
C {lab_pin.sym} 1060 1330 0 1 {name=l103 lab=tail}
C {lab_pin.sym} 1060 1300 0 1 {name=l104 lab=vss}
T {gate leakage of a few pA into vctrl} 980 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1300 0 0 {name=Mload_diode l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1270 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1540 1300 0 0 {name=l106 lab=mirror}
C {lab_pin.sym} 1580 1330 0 1 {name=l107 lab=mirror}
C {lab_pin.sym} 1580 1300 0 1 {name=l108 lab=vdd}
T {current density of Mout, no systematic offset} 1500 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1300 0 0 {name=Mload_out l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1270 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 2060 1300 0 0 {name=l110 lab=mirror}
C {lab_pin.sym} 2100 1330 0 1 {name=l111 lab=first}
C {lab_pin.sym} 2100 1300 0 1 {name=l112 lab=vdd}
T {current density of Mout, no systematic offset} 2020 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1300 0 0 {name=Mout l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1270 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 2580 1300 0 0 {name=l114 lab=first}
C {lab_pin.sym} 2620 1330 0 1 {name=l115 lab=vbuf}
C {lab_pin.sym} 2620 1300 0 1 {name=l116 lab=vdd}
T {sources the sink's 100 uA during an up pulse} 2540 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=Mout_sink l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l117 lab=vbuf}
C {lab_pin.sym} -20 1560 0 0 {name=l118 lab=ibias}
C {lab_pin.sym} 20 1590 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 20 1560 0 1 {name=l120 lab=vss}
T {60 uA class A} -60 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1560 0 0 {name=Rzero w=1u l=24u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1530 0 1 {name=l121 lab=first}
C {lab_pin.sym} 520 1590 0 1 {name=l122 lab=comp_mid}
T {6 kOhm, phase margin about 80 degrees} 460 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1560 0 0 {name=Ccomp model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1530 0 1 {name=l123 lab=comp_mid}
C {lab_pin.sym} 1040 1590 0 1 {name=l124 lab=vbuf}
T {0.5 pF Miller capacitor} 980 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1560 0 0 {name=Cload model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1530 0 1 {name=l125 lab=vbuf}
C {lab_pin.sym} 1560 1590 0 1 {name=l126 lab=vss}
T {1 pF, holds vbuf through a pulse} 1500 1610 0 0 0.2 0.2 {}
T {WIRE LOADS} -200 1680 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 1820 0 0 {name=Cw_source C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1790 0 1 {name=l127 lab=source}
C {lab_pin.sym} 0 1850 0 1 {name=l128 lab=vss}
T {estimated} -60 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 1820 0 0 {name=Cw_sink C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 520 1790 0 1 {name=l129 lab=sink}
C {lab_pin.sym} 520 1850 0 1 {name=l130 lab=vss}
T {estimated} 460 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1820 0 0 {name=Cw_up_main C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1040 1790 0 1 {name=l131 lab=up_main}
C {lab_pin.sym} 1040 1850 0 1 {name=l132 lab=vss}
T {estimated} 980 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 1820 0 0 {name=Cw_up_steer C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1560 1790 0 1 {name=l133 lab=up_steer}
C {lab_pin.sym} 1560 1850 0 1 {name=l134 lab=vss}
T {estimated} 1500 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2080 1820 0 0 {name=Cw_dn_on_b C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2080 1790 0 1 {name=l135 lab=dn_on_b}
C {lab_pin.sym} 2080 1850 0 1 {name=l136 lab=vss}
T {estimated} 2020 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 1820 0 0 {name=Cw_dn_main C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2600 1790 0 1 {name=l137 lab=dn_main}
C {lab_pin.sym} 2600 1850 0 1 {name=l138 lab=vss}
T {estimated} 2540 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2080 0 0 {name=Cw_dn_steer C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 2050 0 1 {name=l139 lab=dn_steer}
C {lab_pin.sym} 0 2110 0 1 {name=l140 lab=vss}
T {estimated} -60 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 2080 0 0 {name=Cw_vbuf C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 520 2050 0 1 {name=l141 lab=vbuf}
C {lab_pin.sym} 520 2110 0 1 {name=l142 lab=vss}
T {estimated} 460 2130 0 0 0.2 0.2 {}
