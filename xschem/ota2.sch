v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -200 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} 200 -200 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} 400 -200 0 0 {name=p2 lab=vip}
C {devices/ipin.sym} 600 -200 0 0 {name=p3 lab=vin}
C {devices/opin.sym} 800 -200 0 0 {name=p4 lab=vop}
C {devices/opin.sym} 1000 -200 0 0 {name=p5 lab=von}
C {devices/iopin.sym} 1200 -200 0 0 {name=p6 lab=ibias}
C {devices/ipin.sym} 1400 -200 0 0 {name=p7 lab=vcmref}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPB
l=1u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 0 {name=l0 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 0 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=vdd}
T {bias diode, 10 uA from the bias block} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MT
l=1u
w=64u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 30 0 0 {name=l4 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 500 0 0 1 {name=l5 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 0 0 0 {name=l7 sig_type=std_logic lab=vdd}
T {tail 40 uA, wide for a small vdsat at ss -40 C} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MP1
l=0.5u
w=60u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l8 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l9 sig_type=std_logic lab=vip}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l10 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l11 sig_type=std_logic lab=tail}
T {small pair keeps its Cgs low against Rz, body on the tail for headroom} 1080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MP2
l=0.5u
w=60u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l12 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l13 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l14 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l15 sig_type=std_logic lab=tail}
T {pair, as MP1} 1600 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=MN1
l=1u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l16 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 2060 0 0 1 {name=l17 sig_type=std_logic lab=ncmfb}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {first-stage load, 4 times the CMFB diode} 2120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MN2
l=1u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l20 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 2580 0 0 1 {name=l21 sig_type=std_logic lab=ncmfb}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l23 sig_type=std_logic lab=vss}
T {first-stage load, as MN1} 2640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MN3
l=0.25u
w=32u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 290 0 0 {name=l24 sig_type=std_logic lab=vop}
C {devices/lab_pin.sym} -20 320 0 1 {name=l25 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 20 350 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 320 0 0 {name=l27 sig_type=std_logic lab=vss}
T {second stage, short L for a high second pole} 40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 320 0 0 {name=MN4
l=0.25u
w=32u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 290 0 0 {name=l28 sig_type=std_logic lab=von}
C {devices/lab_pin.sym} 500 320 0 1 {name=l29 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 540 350 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 320 0 0 {name=l31 sig_type=std_logic lab=vss}
T {second stage, as MN3} 560 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 320 0 0 {name=MP3
l=1u
w=88u
ng=11
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l32 sig_type=std_logic lab=vop}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l33 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1060 290 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 320 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {second-stage source 55 uA} 1080 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 320 0 0 {name=MP4
l=1u
w=88u
ng=11
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 350 0 0 {name=l36 sig_type=std_logic lab=von}
C {devices/lab_pin.sym} 1540 320 0 1 {name=l37 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1580 290 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l39 sig_type=std_logic lab=vdd}
T {second-stage source, as MP3} 1600 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2080 320 0 0 {name=RZ1
w=1u
l=15.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2080 290 0 0 {name=l40 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 2080 350 0 0 {name=l41 sig_type=std_logic lab=z1}
T {nulling resistor 4000 ohm, zero near the second pole} 2120 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 320 0 0 {name=RZ2
w=1u
l=15.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2600 290 0 0 {name=l42 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 2600 350 0 0 {name=l43 sig_type=std_logic lab=z2}
T {nulling resistor, as RZ1} 2640 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 640 0 0 {name=CC1
model=cap_cmim
w=21.5u
l=21.5u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 610 0 0 {name=l44 sig_type=std_logic lab=z1}
C {devices/lab_pin.sym} 0 670 0 0 {name=l45 sig_type=std_logic lab=vop}
T {Miller capacitor 0.70 pF} 40 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 640 0 0 {name=CC2
model=cap_cmim
w=21.5u
l=21.5u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 520 610 0 0 {name=l46 sig_type=std_logic lab=z2}
C {devices/lab_pin.sym} 520 670 0 0 {name=l47 sig_type=std_logic lab=von}
T {Miller capacitor, as CC1} 560 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 640 0 0 {name=MTC
l=1u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 670 0 0 {name=l48 sig_type=std_logic lab=cmt}
C {devices/lab_pin.sym} 1020 640 0 1 {name=l49 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1060 610 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 640 0 0 {name=l51 sig_type=std_logic lab=vdd}
T {CMFB tail 10 uA} 1080 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 640 0 0 {name=MPC1
l=0.5u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 670 0 0 {name=l52 sig_type=std_logic lab=ncmfb}
C {devices/lab_pin.sym} 1540 640 0 1 {name=l53 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 1580 610 0 0 {name=l54 sig_type=std_logic lab=cmt}
C {devices/lab_pin.sym} 1580 640 0 0 {name=l55 sig_type=std_logic lab=cmt}
T {CMFB pair, sense side, body on its tail} 1600 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 640 0 0 {name=MPC2
l=0.5u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 670 0 0 {name=l56 sig_type=std_logic lab=ndump}
C {devices/lab_pin.sym} 2060 640 0 1 {name=l57 sig_type=std_logic lab=vcmref}
C {devices/lab_pin.sym} 2100 610 0 0 {name=l58 sig_type=std_logic lab=cmt}
C {devices/lab_pin.sym} 2100 640 0 0 {name=l59 sig_type=std_logic lab=cmt}
T {CMFB pair, reference side} 2120 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 640 0 0 {name=MNC1
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 610 0 0 {name=l60 sig_type=std_logic lab=ncmfb}
C {devices/lab_pin.sym} 2580 640 0 1 {name=l61 sig_type=std_logic lab=ncmfb}
C {devices/lab_pin.sym} 2620 670 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 640 0 0 {name=l63 sig_type=std_logic lab=vss}
T {CMFB diode, mirrors into the loads} 2640 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MNC2
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 930 0 0 {name=l64 sig_type=std_logic lab=ndump}
C {devices/lab_pin.sym} -20 960 0 1 {name=l65 sig_type=std_logic lab=ndump}
C {devices/lab_pin.sym} 20 990 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 960 0 0 {name=l67 sig_type=std_logic lab=vss}
T {dummy diode, equal drain level for MPC2} 40 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 960 0 0 {name=RS1
w=0.5u
l=389u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 520 930 0 0 {name=l68 sig_type=std_logic lab=vop}
C {devices/lab_pin.sym} 520 990 0 0 {name=l69 sig_type=std_logic lab=cms}
T {CM sense 200 kohm, light load on the output} 560 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 960 0 0 {name=RS2
w=0.5u
l=389u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1040 930 0 0 {name=l70 sig_type=std_logic lab=von}
C {devices/lab_pin.sym} 1040 990 0 0 {name=l71 sig_type=std_logic lab=cms}
T {CM sense, as RS1} 1080 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 960 0 0 {name=CS1
model=cap_cmim
w=5.72u
l=5.72u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 930 0 0 {name=l72 sig_type=std_logic lab=vop}
C {devices/lab_pin.sym} 1560 990 0 0 {name=l73 sig_type=std_logic lab=cms}
T {bypass of RS1 against the CMFB gate load} 1600 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2080 960 0 0 {name=CS2
model=cap_cmim
w=5.72u
l=5.72u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 930 0 0 {name=l74 sig_type=std_logic lab=von}
C {devices/lab_pin.sym} 2080 990 0 0 {name=l75 sig_type=std_logic lab=cms}
T {bypass of RS2} 2120 1000 0 0 0.2 0.2 {}
C {devices/ipin.sym} 1600 -200 0 0 {name=p8 lab=rst}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2240 0 0 {name=MRST
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2210 0 0 {name=lr0 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -20 2240 0 1 {name=lr1 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 2270 0 0 {name=lr2 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 20 2240 0 0 {name=lr3 sig_type=std_logic lab=vss}
T {joins x1 and x2 in reset, as in ota1} 40 2280 0 0 0.2 0.2 {}
