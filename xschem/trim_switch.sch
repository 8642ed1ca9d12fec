v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} 320 0 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} 640 0 0 0 {name=p2 lab=en}
C {devices/ipin.sym} 960 0 0 0 {name=p3 lab=d}
C {devices/iopin.sym} 1280 0 0 0 {name=p4 lab=vrefp}
C {devices/iopin.sym} 1600 0 0 0 {name=p5 lab=vrefn}
C {devices/opin.sym} 1920 0 0 0 {name=p6 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MP
l=0.13u
w=4u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 210 0 0 {name=l0 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} -20 240 0 1 {name=l1 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 20 270 0 0 {name=l2 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 240 0 0 {name=l3 sig_type=std_logic lab=vdd}
T {PMOS to VREFP, as in ref_switch} 40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 240 0 0 {name=MN
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 210 0 0 {name=l4 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 300 240 0 1 {name=l5 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 340 270 0 0 {name=l6 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 340 240 0 0 {name=l7 sig_type=std_logic lab=vss}
T {NMOS to VREFN, as in ref_switch} 360 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 240 0 0 {name=MENP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 210 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 240 0 1 {name=l9 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 660 270 0 0 {name=l10 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 660 240 0 0 {name=l11 sig_type=std_logic lab=vdd}
T {enable inverter, minimum size} 680 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 240 0 0 {name=MENN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 210 0 0 {name=l12 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 940 240 0 1 {name=l13 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 980 270 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 240 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 240 0 0 {name=MDP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 210 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 240 0 1 {name=l17 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l18 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 1300 240 0 0 {name=l19 sig_type=std_logic lab=vdd}
T {data inverter} 1320 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 240 0 0 {name=MDN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 210 0 0 {name=l20 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 1580 240 0 1 {name=l21 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 240 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=MGP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 530 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 560 0 1 {name=l25 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 590 0 0 {name=l26 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 20 560 0 0 {name=l27 sig_type=std_logic lab=vdd}
T {gp = NAND(en, d_n): MP conducts only with en high and d low} 40 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 560 0 0 {name=MGP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 530 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 560 0 1 {name=l29 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 340 590 0 0 {name=l30 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 340 560 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 560 0 0 {name=MGP3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 530 0 0 {name=l32 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 620 560 0 1 {name=l33 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 660 590 0 0 {name=l34 sig_type=std_logic lab=gpm}
C {devices/lab_pin.sym} 660 560 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 560 0 0 {name=MGP4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 530 0 0 {name=l36 sig_type=std_logic lab=gpm}
C {devices/lab_pin.sym} 940 560 0 1 {name=l37 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 980 590 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 560 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 560 0 0 {name=MGN1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 530 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 560 0 1 {name=l41 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1300 590 0 0 {name=l42 sig_type=std_logic lab=gnm}
C {devices/lab_pin.sym} 1300 560 0 0 {name=l43 sig_type=std_logic lab=vdd}
T {gn = NOR(en_n, d_n): MN conducts only with en high and d high} 1320 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 560 0 0 {name=MGN2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 530 0 0 {name=l44 sig_type=std_logic lab=gnm}
C {devices/lab_pin.sym} 1580 560 0 1 {name=l45 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 1620 590 0 0 {name=l46 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1620 560 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MGN3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 850 0 0 {name=l48 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} -20 880 0 1 {name=l49 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 20 910 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 880 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 880 0 0 {name=MGN4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 850 0 0 {name=l52 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 300 880 0 1 {name=l53 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 340 910 0 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 880 0 0 {name=l55 sig_type=std_logic lab=vss}
