v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} 320 0 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} 640 0 0 0 {name=p2 lab=ibias_in}
C {devices/ipin.sym} 960 0 0 0 {name=p3 lab=en}
C {devices/iopin.sym} 1280 0 0 0 {name=p4 lab=vrefp}
C {devices/iopin.sym} 1600 0 0 0 {name=p5 lab=vrefn}
C {devices/iopin.sym} 0 160 0 0 {name=p6 lab=ib_ota1}
C {devices/iopin.sym} 320 160 0 0 {name=p7 lab=ib_ota2}
C {devices/opin.sym} 640 160 0 0 {name=p8 lab=vcm}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MPI
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 450 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 480 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 510 0 0 {name=l3 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 480 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {enable inverter} 60 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=MNI
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 450 0 0 {name=l5 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 380 480 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 420 510 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 480 0 0 {name=l8 sig_type=std_logic lab=vss}
T {enable inverter} 460 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 480 0 0 {name=MND
l=8u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 450 0 0 {name=l9 sig_type=std_logic lab=ibias_in}
C {devices/lab_pin.sym} 780 480 0 0 {name=l10 sig_type=std_logic lab=ibias_in}
C {devices/lab_pin.sym} 820 510 0 0 {name=l11 sig_type=std_logic lab=source0}
C {devices/lab_pin.sym} 820 480 0 0 {name=l12 sig_type=std_logic lab=vss}
T {diode, Vgs about 0.55 V at 10 uA; L = 8 um because at shorter L the drain sets the current (10 % at L = 2 um)} 860 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=MN1
l=8u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l13 sig_type=std_logic lab=ib_ota1}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l14 sig_type=std_logic lab=ibias_in}
C {devices/lab_pin.sym} 1220 510 0 0 {name=l15 sig_type=std_logic lab=source1}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l16 sig_type=std_logic lab=vss}
T {mirror to OTA1, 1:1; needs 0.3 V, and the OTA diode leaves more than 0.5 V at ss, 1.08 V, -40 C} 1260 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 480 0 0 {name=MN2
l=8u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 450 0 0 {name=l17 sig_type=std_logic lab=ib_ota2}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l18 sig_type=std_logic lab=ibias_in}
C {devices/lab_pin.sym} 1620 510 0 0 {name=l19 sig_type=std_logic lab=source2}
C {devices/lab_pin.sym} 1620 480 0 0 {name=l20 sig_type=std_logic lab=vss}
T {mirror to OTA2, 1:1} 1660 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 740 0 0 {name=MNE0
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 710 0 0 {name=l21 sig_type=std_logic lab=source0}
C {devices/lab_pin.sym} -20 740 0 0 {name=l22 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 770 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 740 0 0 {name=l24 sig_type=std_logic lab=vss}
T {enable switch at the source, Vgs = VDD; at the drain it would not conduct at ss, 1.08 V, -40 C} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 740 0 0 {name=MNE1
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 710 0 0 {name=l25 sig_type=std_logic lab=source1}
C {devices/lab_pin.sym} 380 740 0 0 {name=l26 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 420 770 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 740 0 0 {name=l28 sig_type=std_logic lab=vss}
T {same switch in each output, so the three sources sit equally high} 460 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 740 0 0 {name=MNE2
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 710 0 0 {name=l29 sig_type=std_logic lab=source2}
C {devices/lab_pin.sym} 780 740 0 0 {name=l30 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 820 770 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 740 0 0 {name=l32 sig_type=std_logic lab=vss}
T {as MNE1} 860 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 740 0 0 {name=MPU1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 710 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 740 0 0 {name=l34 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l35 sig_type=std_logic lab=ib_ota1}
C {devices/lab_pin.sym} 1220 740 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {off: pulls the OTA bias diode to VDD, so its mirrors carry nothing} 1260 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 740 0 0 {name=MPU2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 710 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 740 0 0 {name=l38 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l39 sig_type=std_logic lab=ib_ota2}
C {devices/lab_pin.sym} 1620 740 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {off: as MPU1} 1660 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPV
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 970 0 0 {name=l41 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l42 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l43 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {divider switch at VREFP; off, vcm rests at VREFN through RVB with no current} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1000 0 0 {name=RVT
w=0.5u
l=437.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 400 970 0 0 {name=l45 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 400 1030 0 0 {name=l46 sig_type=std_logic lab=vcm}
T {RVT = (0.9 - 0.45) V / 2 uA = 225 kohm} 460 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1000 0 0 {name=RVB
w=0.5u
l=340.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 800 970 0 0 {name=l47 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l48 sig_type=std_logic lab=vrefn}
T {RVB = (0.45 - 0.1) V / 2 uA = 175 kohm} 860 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=CV
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l49 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l50 sig_type=std_logic lab=vss}
T {1 pF: holds vcm against coupling from the CMFB of both OTAs; 98 kohm x 1 pF = 0.1 us} 1260 1040 0 0 0.2 0.2 {}
T {vcm = VREFN + 0.8 V x RVB / (RVT + RVB) = 0.1 + 0.8 x 175 / 400 = 0.45 V, so it follows the reference and not the supply.} 0 1520 0 0 0.25 0.25 {}
T {rppd w = 0.5 um, R = 140 ohm + 513.8 ohm/um x l. A plain mirror, with no self-biased loop and so no start-up circuit.} 0 1550 0 0 0.25 0.25 {}
