v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -950 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -900 0 0 {name=p3 lab=in_p}
C {ipin.sym} -400 -850 0 0 {name=p4 lab=in_n}
C {opin.sym} -400 -800 0 0 {name=p5 lab=out_p}
C {opin.sym} -400 -750 0 0 {name=p6 lab=out_n}
C {ipin.sym} -400 -700 0 0 {name=p7 lab=ibias}
C {ipin.sym} -400 -650 0 0 {name=p8 lab=enable}
T {ENABLE} 0 -1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1000 0 0 {name=M20 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -1000 0 0 {name=l2 lab=enable}
C {lab_pin.sym} 20 -970 0 0 {name=l3 lab=enable_n}
C {lab_pin.sym} 20 -1000 0 0 {name=l4 lab=vdd}
T {minimum logic inverter} 50 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -850 0 0 {name=M21 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -880 0 0 {name=l5 lab=enable_n}
C {lab_pin.sym} -20 -850 0 0 {name=l6 lab=enable}
C {lab_pin.sym} 20 -820 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -850 0 0 {name=l8 lab=vss}
T {minimum logic inverter} 50 -870 0 0 0.2 0.2 {}
T {TAIL MIRROR} 0 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=M1 w=8u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} -20 -600 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 20 -570 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 -600 0 0 {name=l12 lab=vss}
T {50 uA at 0.41 V, low Vdsat for the tails} 50 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -450 0 0 {name=M2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -480 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} -20 -450 0 0 {name=l14 lab=enable}
C {lab_pin.sym} 20 -420 0 0 {name=l15 lab=tail_gate}
C {lab_pin.sym} 20 -450 0 0 {name=l16 lab=vss}
T {passes the mirror gate while enabled} 50 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l17 lab=tail_gate}
C {lab_pin.sym} -20 -300 0 0 {name=l18 lab=enable_n}
C {lab_pin.sym} 20 -270 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 -300 0 0 {name=l20 lab=vss}
T {grounds the tail gates while disabled} 50 -320 0 0 0.2 0.2 {}
T {GATE BIAS} 0 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -50 0 0 {name=R1 w=0.5u l=30.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -80 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 0 -20 0 0 {name=l22 lab=gate_bias}
T {16k over 64k: gates at 0.8 vdd leave 0.2 V on the tails} 50 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R2 w=0.5u l=123u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 0 {name=l23 lab=gate_bias}
C {lab_pin.sym} 0 130 0 0 {name=l24 lab=bias_foot}
T {64k} 50 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M22 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=bias_foot}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=enable}
C {lab_pin.sym} 20 430 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=vss}
T {opens the divider while disabled, under 1 % of R2} 50 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 250 0 0 {name=C1 w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 300 220 0 0 {name=l29 lab=gate_bias}
C {lab_pin.sym} 300 280 0 0 {name=l30 lab=vss}
T {1 pF shunts the second harmonic} 350 230 0 0 0.2 0.2 {}
T {INPUT STAGE} 700 -1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -1000 0 0 {name=C2 w=9u l=9u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 700 -1030 0 0 {name=l31 lab=in_p}
C {lab_pin.sym} 700 -970 0 0 {name=l32 lab=gate1_p}
T {120 fF, top plate (c0) on the tank: 18 fF load, 0.42 V at the gate} 750 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -1000 0 0 {name=C3 w=9u l=9u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 -1030 0 0 {name=l33 lab=in_n}
C {lab_pin.sym} 1200 -970 0 0 {name=l34 lab=gate1_n}
T {matches C2} 1250 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -850 0 0 {name=R3 w=0.5u l=23.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -880 0 0 {name=l35 lab=gate1_p}
C {lab_pin.sym} 700 -820 0 0 {name=l36 lab=gate_bias}
T {12k: corner well under 3.2 GHz} 750 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -850 0 0 {name=R4 w=0.5u l=23.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -880 0 0 {name=l37 lab=gate1_n}
C {lab_pin.sym} 1200 -820 0 0 {name=l38 lab=gate_bias}
T {matches R3} 1250 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -700 0 0 {name=R5 w=2u l=5.38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -730 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 700 -670 0 0 {name=l40 lab=mid_p}
T {700 ohm: 0.66 V differential into the second stage} 750 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -700 0 0 {name=R6 w=2u l=5.38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -730 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1200 -670 0 0 {name=l42 lab=mid_n}
T {matches R5} 1250 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -550 0 0 {name=M4 w=12u l=0.13u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -580 0 0 {name=l43 lab=mid_n}
C {lab_pin.sym} 680 -550 0 0 {name=l44 lab=gate1_p}
C {lab_pin.sym} 720 -520 0 0 {name=l45 lab=tail1}
C {lab_pin.sym} 720 -550 0 0 {name=l46 lab=vss}
T {small pair keeps the tank load low} 750 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -550 0 0 {name=M5 w=12u l=0.13u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -580 0 0 {name=l47 lab=mid_p}
C {lab_pin.sym} 1180 -550 0 0 {name=l48 lab=gate1_n}
C {lab_pin.sym} 1220 -520 0 0 {name=l49 lab=tail1}
C {lab_pin.sym} 1220 -550 0 0 {name=l50 lab=vss}
T {matches M4} 1250 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -400 0 0 {name=M6 w=208u l=0.5u ng=104 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 -430 0 0 {name=l51 lab=tail1}
C {lab_pin.sym} 930 -400 0 0 {name=l52 lab=tail_gate}
C {lab_pin.sym} 970 -370 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 970 -400 0 0 {name=l54 lab=vss}
T {26 x M1, 1.2 mA} 1000 -420 0 0 0.2 0.2 {}
T {OUTPUT STAGE} 1900 -1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 -1000 0 0 {name=C4 w=16.3u l=16.3u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1900 -1030 0 0 {name=l55 lab=mid_p}
C {lab_pin.sym} 1900 -970 0 0 {name=l56 lab=gate2_p}
T {400 fF, four times the gate, loses 15 %} 1950 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -1000 0 0 {name=C5 w=16.3u l=16.3u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2400 -1030 0 0 {name=l57 lab=mid_n}
C {lab_pin.sym} 2400 -970 0 0 {name=l58 lab=gate2_n}
T {matches C4} 2450 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 -850 0 0 {name=R7 w=0.5u l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -880 0 0 {name=l59 lab=gate2_p}
C {lab_pin.sym} 1900 -820 0 0 {name=l60 lab=gate_bias}
T {6k: corner well under 3.2 GHz} 1950 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 -850 0 0 {name=R8 w=0.5u l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -880 0 0 {name=l61 lab=gate2_n}
C {lab_pin.sym} 2400 -820 0 0 {name=l62 lab=gate_bias}
T {matches R7} 2450 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 -700 0 0 {name=R9 w=4u l=2.62u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -730 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1900 -670 0 0 {name=l64 lab=out_p}
T {170 ohm: 0.59 V at slow and -40 C on the PTAT tail} 1950 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 -700 0 0 {name=R10 w=4u l=2.62u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -730 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 2400 -670 0 0 {name=l66 lab=out_n}
T {matches R9} 2450 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -550 0 0 {name=M7 w=40u l=0.13u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -580 0 0 {name=l67 lab=out_n}
C {lab_pin.sym} 1880 -550 0 0 {name=l68 lab=gate2_p}
C {lab_pin.sym} 1920 -520 0 0 {name=l69 lab=tail2}
C {lab_pin.sym} 1920 -550 0 0 {name=l70 lab=vss}
T {switches 5.2 mA on 0.5 V of drive} 1950 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -550 0 0 {name=M8 w=40u l=0.13u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -580 0 0 {name=l71 lab=out_p}
C {lab_pin.sym} 2380 -550 0 0 {name=l72 lab=gate2_n}
C {lab_pin.sym} 2420 -520 0 0 {name=l73 lab=tail2}
C {lab_pin.sym} 2420 -550 0 0 {name=l74 lab=vss}
T {matches M7} 2450 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 -400 0 0 {name=M9 w=912u l=0.5u ng=456 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 -430 0 0 {name=l75 lab=tail2}
C {lab_pin.sym} 2130 -400 0 0 {name=l76 lab=tail_gate}
C {lab_pin.sym} 2170 -370 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 2170 -400 0 0 {name=l78 lab=vss}
T {114 x M1, 5.2 mA} 2200 -420 0 0 0.2 0.2 {}
T {WIRE LOADS} 700 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 -100 0 0 {name=C10 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 700 -130 0 0 {name=l79 lab=out_p}
C {lab_pin.sym} 700 -70 0 0 {name=l80 lab=vss}
T {estimated} 750 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 -100 0 0 {name=C11 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 900 -130 0 0 {name=l81 lab=out_n}
C {lab_pin.sym} 900 -70 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 -100 0 0 {name=C12 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1100 -130 0 0 {name=l83 lab=mid_p}
C {lab_pin.sym} 1100 -70 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 -100 0 0 {name=C13 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1300 -130 0 0 {name=l85 lab=mid_n}
C {lab_pin.sym} 1300 -70 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 -100 0 0 {name=C14 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1500 -130 0 0 {name=l87 lab=tail_gate}
C {lab_pin.sym} 1500 -70 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 -100 0 0 {name=C15 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1700 -130 0 0 {name=l89 lab=gate_bias}
C {lab_pin.sym} 1700 -70 0 0 {name=l90 lab=vss}
