v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} 320 0 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} 640 0 0 0 {name=p2 lab=s_n}
C {devices/ipin.sym} 960 0 0 0 {name=p3 lab=r_n}
C {devices/opin.sym} 1280 0 0 0 {name=p4 lab=q}
C {devices/opin.sym} 1600 0 0 0 {name=p5 lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MPSA
l=0.13u
w=1u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 0 0 {name=l7 sig_type=std_logic lab=set_hi}
C {devices/lab_pin.sym} -20 240 0 0 {name=l8 sig_type=std_logic lab=s_n}
C {devices/lab_pin.sym} 20 210 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 240 0 0 {name=l10 sig_type=std_logic lab=vdd}
T {NAND pull-up} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 240 0 0 {name=MPSB
l=0.13u
w=1u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 270 0 0 {name=l13 sig_type=std_logic lab=set_hi}
C {devices/lab_pin.sym} 300 240 0 0 {name=l14 sig_type=std_logic lab=reset_hi}
C {devices/lab_pin.sym} 340 210 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 240 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {NAND pull-up} 380 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 240 0 0 {name=MNSA
l=0.13u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 210 0 0 {name=l19 sig_type=std_logic lab=set_hi}
C {devices/lab_pin.sym} 620 240 0 0 {name=l20 sig_type=std_logic lab=s_n}
C {devices/lab_pin.sym} 660 270 0 0 {name=l21 sig_type=std_logic lab=stack_s}
C {devices/lab_pin.sym} 660 240 0 0 {name=l22 sig_type=std_logic lab=vss}
T {NAND stack, twice the inverter NMOS} 700 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 240 0 0 {name=MNSB
l=0.13u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 210 0 0 {name=l25 sig_type=std_logic lab=stack_s}
C {devices/lab_pin.sym} 940 240 0 0 {name=l26 sig_type=std_logic lab=reset_hi}
C {devices/lab_pin.sym} 980 270 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 240 0 0 {name=l28 sig_type=std_logic lab=vss}
T {NAND stack} 1020 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 240 0 0 {name=MPRA
l=0.13u
w=1u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l31 sig_type=std_logic lab=reset_hi}
C {devices/lab_pin.sym} 1260 240 0 0 {name=l32 sig_type=std_logic lab=r_n}
C {devices/lab_pin.sym} 1300 210 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 240 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {NAND pull-up} 1340 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 240 0 0 {name=MPRB
l=0.13u
w=1u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l37 sig_type=std_logic lab=reset_hi}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l38 sig_type=std_logic lab=set_hi}
C {devices/lab_pin.sym} 1620 210 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 240 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {NAND pull-up} 1660 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MNRA
l=0.13u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 450 0 0 {name=l43 sig_type=std_logic lab=reset_hi}
C {devices/lab_pin.sym} -20 480 0 0 {name=l44 sig_type=std_logic lab=r_n}
C {devices/lab_pin.sym} 20 510 0 0 {name=l45 sig_type=std_logic lab=stack_r}
C {devices/lab_pin.sym} 20 480 0 0 {name=l46 sig_type=std_logic lab=vss}
T {NAND stack, twice the inverter NMOS} 60 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 480 0 0 {name=MNRB
l=0.13u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 450 0 0 {name=l49 sig_type=std_logic lab=stack_r}
C {devices/lab_pin.sym} 300 480 0 0 {name=l50 sig_type=std_logic lab=set_hi}
C {devices/lab_pin.sym} 340 510 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 480 0 0 {name=l52 sig_type=std_logic lab=vss}
T {NAND stack} 380 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 480 0 0 {name=MPQ
l=0.13u
w=1u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 510 0 0 {name=l55 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 620 480 0 0 {name=l56 sig_type=std_logic lab=reset_hi}
C {devices/lab_pin.sym} 660 450 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 480 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {q is high after a set, buffers the flip-flop load} 700 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 480 0 0 {name=MNQ
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 450 0 0 {name=l61 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 940 480 0 0 {name=l62 sig_type=std_logic lab=reset_hi}
C {devices/lab_pin.sym} 980 510 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 480 0 0 {name=l64 sig_type=std_logic lab=vss}
T {output inverter} 1020 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 480 0 0 {name=MPQB
l=0.13u
w=1u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 510 0 0 {name=l67 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1260 480 0 0 {name=l68 sig_type=std_logic lab=set_hi}
C {devices/lab_pin.sym} 1300 450 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 480 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {qb inverter, same size as q} 1340 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 480 0 0 {name=MNQB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 450 0 0 {name=l73 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l74 sig_type=std_logic lab=set_hi}
C {devices/lab_pin.sym} 1620 510 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 480 0 0 {name=l76 sig_type=std_logic lab=vss}
T {output inverter} 1660 520 0 0 0.2 0.2 {}
