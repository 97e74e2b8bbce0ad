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
C {opin.sym} 640 -200 0 0 {name=p5 lab=out}
C {ipin.sym} 800 -200 0 0 {name=p6 lab=ibias}
T {AMPLIFIER AND OUTPUT} 0 60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 270 0 0 {name=M1
l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 240 0 1 {name=l1 lab=amp}
C {lab_pin.sym} 80 270 0 0 {name=l2 lab=in_n}
C {lab_pin.sym} 120 300 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 120 270 0 1 {name=l4 lab=vss}
T {input pair, 25 uA/um} 160 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 270 0 0 {name=M2
l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 240 0 1 {name=l5 lab=mirror}
C {lab_pin.sym} 640 270 0 0 {name=l6 lab=in_p}
C {lab_pin.sym} 680 300 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 680 270 0 1 {name=l8 lab=vss}
T {as M1} 720 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 270 0 0 {name=M3
l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 240 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1200 270 0 0 {name=l10 lab=mirror}
C {lab_pin.sym} 1240 300 0 1 {name=l11 lab=mirror}
C {lab_pin.sym} 1240 270 0 1 {name=l12 lab=vdd}
T {mirror, short for a fast pole} 1280 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 270 0 0 {name=M4
l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 240 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1760 270 0 0 {name=l14 lab=mirror}
C {lab_pin.sym} 1800 300 0 1 {name=l15 lab=amp}
C {lab_pin.sym} 1800 270 0 1 {name=l16 lab=vdd}
T {as M3} 1840 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 270 0 0 {name=M5
l=0.3u w=18.0u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 240 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 2320 270 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 2360 300 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 2360 270 0 1 {name=l20 lab=vss}
T {tail, 6 x the diode, 300 uA} 2400 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 530 0 0 {name=M6p
l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 500 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 80 530 0 0 {name=l22 lab=amp}
C {lab_pin.sym} 120 560 0 1 {name=l23 lab=amp_b}
C {lab_pin.sym} 120 530 0 1 {name=l24 lab=vdd}
T {trips near the middle of amp} 160 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 530 0 0 {name=M6n
l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 500 0 1 {name=l25 lab=amp_b}
C {lab_pin.sym} 640 530 0 0 {name=l26 lab=amp}
C {lab_pin.sym} 680 560 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 680 530 0 1 {name=l28 lab=vss}
T {with M6p} 720 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 530 0 0 {name=M8p
l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 500 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1200 530 0 0 {name=l30 lab=amp_b}
C {lab_pin.sym} 1240 560 0 1 {name=l31 lab=out}
C {lab_pin.sym} 1240 530 0 1 {name=l32 lab=vdd}
T {drives the clock gate} 1280 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 530 0 0 {name=M8n
l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 500 0 1 {name=l33 lab=out}
C {lab_pin.sym} 1760 530 0 0 {name=l34 lab=amp_b}
C {lab_pin.sym} 1800 560 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1800 530 0 1 {name=l36 lab=vss}
T {with M8p} 1840 440 0 0 0.2 0.2 {}
T {BIAS} 0 890 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1100 0 0 {name=M10
l=0.3u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1070 0 1 {name=l37 lab=ibias}
C {lab_pin.sym} 80 1100 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 120 1130 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 120 1100 0 1 {name=l40 lab=vss}
T {diode, density of the tail} 160 1010 0 0 0.2 0.2 {}
