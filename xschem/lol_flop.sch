v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 60 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 120 0 0 {name=p3 lab=lol_up}
C {ipin.sym} -600 180 0 0 {name=p4 lab=lol_dn}
C {ipin.sym} -600 240 0 0 {name=p5 lab=clear}
C {opin.sym} -600 300 0 0 {name=p6 lab=lol}
T {A set pulse only has to pull set_b a little below the high trip point of the sense inverter.
Clear turns the sense pull-up off, so it never fights the clear device.} -600 -300 0 0 0.3 0.3 {}
T {SET, CLEAR AND LATCH} -200 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mset_up l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=set_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=lol_up}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {wide, a runt still sets} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=Mset_dn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=set_b}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=lol_dn}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vss}
T {wide, a runt still sets} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=Mclear l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=set}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=clear}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vss}
T {overrides the sense pmos} 980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=Msense_p l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 lab=sense_top}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=set_b}
C {lab_pin.sym} 1580 30 0 1 {name=l15 lab=set}
C {lab_pin.sym} 1580 0 0 1 {name=l16 lab=vdd}
T {strong, trips on a shallow dip} 1500 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=Msense_gate l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 2060 0 0 0 {name=l18 lab=clear}
C {lab_pin.sym} 2100 30 0 1 {name=l19 lab=sense_top}
C {lab_pin.sym} 2100 0 0 1 {name=l20 lab=vdd}
T {off while clear is high} 2020 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=Msense_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l21 lab=set}
C {lab_pin.sym} 2580 0 0 0 {name=l22 lab=set_b}
C {lab_pin.sym} 2620 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2620 0 0 1 {name=l24 lab=vss}
T {weak, raises the trip point} 2540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=Mholdp l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=set}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=set_b}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=vdd}
T {a tenth of a set device} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=Mholdn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l29 lab=set_b}
C {lab_pin.sym} 500 260 0 0 {name=l30 lab=set}
C {lab_pin.sym} 540 290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 540 260 0 1 {name=l32 lab=vss}
T {holds the set state} 460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=Moutp l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1020 260 0 0 {name=l34 lab=set_b}
C {lab_pin.sym} 1060 290 0 1 {name=l35 lab=lol}
C {lab_pin.sym} 1060 260 0 1 {name=l36 lab=vdd}
T {drives the logic} 980 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 260 0 0 {name=Moutn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 230 0 1 {name=l37 lab=lol}
C {lab_pin.sym} 1540 260 0 0 {name=l38 lab=set_b}
C {lab_pin.sym} 1580 290 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1580 260 0 1 {name=l40 lab=vss}
T {drives the logic} 1500 310 0 0 0.2 0.2 {}
