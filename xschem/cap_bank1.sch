v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -200 0 0 {name=p0 lab=top}
C {devices/iopin.sym} 200 -200 0 0 {name=p1 lab=bot}
C {devices/ipin.sym} 400 -200 0 0 {name=p2 lab=b0}
C {devices/ipin.sym} 600 -200 0 0 {name=p3 lab=b1}
C {devices/ipin.sym} 800 -200 0 0 {name=p4 lab=b2}
C {devices/ipin.sym} 1000 -200 0 0 {name=p5 lab=b3}
C {devices/ipin.sym} 1200 -200 0 0 {name=p6 lab=b4}
C {devices/iopin.sym} 1400 -200 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 1600 -200 0 0 {name=p8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CF
model=cap_cmim
w=6.36u
l=6.36u
m=36
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l0 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 0 30 0 0 {name=l1 sig_type=std_logic lab=top}
T {fixed part of 36 units = 2.221 pF, MIM top plate on the virtual-ground side} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=C0
model=cap_cmim
w=6.36u
l=6.36u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l2 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 520 30 0 0 {name=l3 sig_type=std_logic lab=top}
T {1 unit(s) of 61.69 fF} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MS0
l=0.13u
w=1.1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l4 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l5 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l6 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {switch on the virtual-ground plate, Ron C of the bit at most about 0.25 ns at ss -40 C} 1080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MD0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l8 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l9 sig_type=std_logic lab=bn0}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {holds an off plate at vss so it never floats} 1600 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=MIP0
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l12 sig_type=std_logic lab=bn0}
C {devices/lab_pin.sym} 2060 0 0 1 {name=l13 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l15 sig_type=std_logic lab=vdd}
T {bit inverter} 2120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MIN0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l16 sig_type=std_logic lab=bn0}
C {devices/lab_pin.sym} 2580 0 0 1 {name=l17 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {bit inverter} 2640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 320 0 0 {name=C1
model=cap_cmim
w=6.36u
l=6.36u
m=2
spiceprefix=X
}
C {devices/lab_pin.sym} 0 290 0 0 {name=l20 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 0 350 0 0 {name=l21 sig_type=std_logic lab=top}
T {2 unit(s) of 61.69 fF} 40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 320 0 0 {name=MS1
l=0.13u
w=2.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 290 0 0 {name=l22 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 500 320 0 1 {name=l23 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 540 350 0 0 {name=l24 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 540 320 0 0 {name=l25 sig_type=std_logic lab=vss}
T {switch on the virtual-ground plate, Ron C of the bit at most about 0.25 ns at ss -40 C} 560 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 320 0 0 {name=MD1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 290 0 0 {name=l26 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l27 sig_type=std_logic lab=bn1}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 320 0 0 {name=l29 sig_type=std_logic lab=vss}
T {holds an off plate at vss so it never floats} 1080 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 320 0 0 {name=MIP1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 350 0 0 {name=l30 sig_type=std_logic lab=bn1}
C {devices/lab_pin.sym} 1540 320 0 1 {name=l31 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1580 290 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l33 sig_type=std_logic lab=vdd}
T {bit inverter} 1600 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 320 0 0 {name=MIN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 290 0 0 {name=l34 sig_type=std_logic lab=bn1}
C {devices/lab_pin.sym} 2060 320 0 1 {name=l35 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 2100 350 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2100 320 0 0 {name=l37 sig_type=std_logic lab=vss}
T {bit inverter} 2120 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 320 0 0 {name=C2
model=cap_cmim
w=6.36u
l=6.36u
m=4
spiceprefix=X
}
C {devices/lab_pin.sym} 2600 290 0 0 {name=l38 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2600 350 0 0 {name=l39 sig_type=std_logic lab=top}
T {4 unit(s) of 61.69 fF} 2640 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MS2
l=0.13u
w=4.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 610 0 0 {name=l40 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} -20 640 0 1 {name=l41 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 20 670 0 0 {name=l42 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 20 640 0 0 {name=l43 sig_type=std_logic lab=vss}
T {switch on the virtual-ground plate, Ron C of the bit at most about 0.25 ns at ss -40 C} 40 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 640 0 0 {name=MD2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 610 0 0 {name=l44 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 500 640 0 1 {name=l45 sig_type=std_logic lab=bn2}
C {devices/lab_pin.sym} 540 670 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 640 0 0 {name=l47 sig_type=std_logic lab=vss}
T {holds an off plate at vss so it never floats} 560 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 640 0 0 {name=MIP2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 670 0 0 {name=l48 sig_type=std_logic lab=bn2}
C {devices/lab_pin.sym} 1020 640 0 1 {name=l49 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1060 610 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 640 0 0 {name=l51 sig_type=std_logic lab=vdd}
T {bit inverter} 1080 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 640 0 0 {name=MIN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 610 0 0 {name=l52 sig_type=std_logic lab=bn2}
C {devices/lab_pin.sym} 1540 640 0 1 {name=l53 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1580 670 0 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 640 0 0 {name=l55 sig_type=std_logic lab=vss}
T {bit inverter} 1600 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2080 640 0 0 {name=C3
model=cap_cmim
w=6.36u
l=6.36u
m=8
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 610 0 0 {name=l56 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 2080 670 0 0 {name=l57 sig_type=std_logic lab=top}
T {8 unit(s) of 61.69 fF} 2120 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 640 0 0 {name=MS3
l=0.13u
w=8.8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 610 0 0 {name=l58 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 2580 640 0 1 {name=l59 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 2620 670 0 0 {name=l60 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 2620 640 0 0 {name=l61 sig_type=std_logic lab=vss}
T {switch on the virtual-ground plate, Ron C of the bit at most about 0.25 ns at ss -40 C} 2640 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MD3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 930 0 0 {name=l62 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} -20 960 0 1 {name=l63 sig_type=std_logic lab=bn3}
C {devices/lab_pin.sym} 20 990 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 960 0 0 {name=l65 sig_type=std_logic lab=vss}
T {holds an off plate at vss so it never floats} 40 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 960 0 0 {name=MIP3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 990 0 0 {name=l66 sig_type=std_logic lab=bn3}
C {devices/lab_pin.sym} 500 960 0 1 {name=l67 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 540 930 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 960 0 0 {name=l69 sig_type=std_logic lab=vdd}
T {bit inverter} 560 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 960 0 0 {name=MIN3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 930 0 0 {name=l70 sig_type=std_logic lab=bn3}
C {devices/lab_pin.sym} 1020 960 0 1 {name=l71 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1060 990 0 0 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 960 0 0 {name=l73 sig_type=std_logic lab=vss}
T {bit inverter} 1080 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 960 0 0 {name=C4
model=cap_cmim
w=6.36u
l=6.36u
m=16
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 930 0 0 {name=l74 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1560 990 0 0 {name=l75 sig_type=std_logic lab=top}
T {16 unit(s) of 61.69 fF} 1600 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 960 0 0 {name=MS4
l=0.13u
w=17.6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 930 0 0 {name=l76 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 2060 960 0 1 {name=l77 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 2100 990 0 0 {name=l78 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 2100 960 0 0 {name=l79 sig_type=std_logic lab=vss}
T {switch on the virtual-ground plate, Ron C of the bit at most about 0.25 ns at ss -40 C} 2120 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 960 0 0 {name=MD4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 930 0 0 {name=l80 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 2580 960 0 1 {name=l81 sig_type=std_logic lab=bn4}
C {devices/lab_pin.sym} 2620 990 0 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 960 0 0 {name=l83 sig_type=std_logic lab=vss}
T {holds an off plate at vss so it never floats} 2640 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=MIP4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l84 sig_type=std_logic lab=bn4}
C {devices/lab_pin.sym} -20 1280 0 1 {name=l85 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l87 sig_type=std_logic lab=vdd}
T {bit inverter} 40 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1280 0 0 {name=MIN4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1250 0 0 {name=l88 sig_type=std_logic lab=bn4}
C {devices/lab_pin.sym} 500 1280 0 1 {name=l89 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 540 1310 0 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1280 0 0 {name=l91 sig_type=std_logic lab=vss}
T {bit inverter} 560 1320 0 0 0.2 0.2 {}
T {C(code) = (36 + code) C / 51.5, C = 3.181 pF at mid code, b4 the MSB} 0 -340 0 0 0.25 0.25 {}
