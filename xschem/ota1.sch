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
w=128u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 30 0 0 {name=l4 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 500 0 0 1 {name=l5 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 0 0 0 {name=l7 sig_type=std_logic lab=vdd}
T {tail 80 uA, wide for a small vdsat at ss -40 C} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MP1
l=1u
w=450u
ng=48
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l8 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l9 sig_type=std_logic lab=vip}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l10 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l11 sig_type=std_logic lab=tail}
T {450 um2 per device for 1/f noise, body on the tail for headroom at ss -40 C} 1080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MP2
l=1u
w=450u
ng=48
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
l=2u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l16 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 2060 0 0 1 {name=l17 sig_type=std_logic lab=ncmfb}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l18 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {first-stage load, 2 times the CMFB diode} 2120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MN2
l=2u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l20 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 2580 0 0 1 {name=l21 sig_type=std_logic lab=ncmfb}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l22 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l23 sig_type=std_logic lab=vss}
T {first-stage load, as MN1} 2640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MPN
l=1u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 350 0 0 {name=l24 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -20 320 0 1 {name=l25 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 290 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 320 0 0 {name=l27 sig_type=std_logic lab=vdd}
T {feeds the NMOS load reference, 10 uA} 40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 320 0 0 {name=MNB
l=6u
w=27u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 290 0 0 {name=l28 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 500 320 0 1 {name=l29 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 540 350 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 320 0 0 {name=l31 sig_type=std_logic lab=vss}
T {NMOS load reference diode} 560 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 320 0 0 {name=MN1A
l=6u
w=54u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 290 0 0 {name=l32 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l33 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 320 0 0 {name=l35 sig_type=std_logic lab=vss}
T {fixed share of the first-stage load, 2 times MNB; long and large for low 1/f noise} 1080 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 320 0 0 {name=MN2A
l=6u
w=54u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 290 0 0 {name=l36 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1540 320 0 1 {name=l37 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1580 350 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l39 sig_type=std_logic lab=vss}
T {fixed share, as MN1A} 1600 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 320 0 0 {name=MN3
l=0.18u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 290 0 0 {name=l40 sig_type=std_logic lab=vop}
C {devices/lab_pin.sym} 2060 320 0 1 {name=l41 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 2100 350 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2100 320 0 0 {name=l43 sig_type=std_logic lab=vss}
T {second stage, short L for a high second pole} 2120 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 320 0 0 {name=MN4
l=0.18u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 290 0 0 {name=l44 sig_type=std_logic lab=von}
C {devices/lab_pin.sym} 2580 320 0 1 {name=l45 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 2620 350 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 320 0 0 {name=l47 sig_type=std_logic lab=vss}
T {second stage, as MN3} 2640 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MP3
l=1u
w=184u
ng=23
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 670 0 0 {name=l48 sig_type=std_logic lab=vop}
C {devices/lab_pin.sym} -20 640 0 1 {name=l49 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 610 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 640 0 0 {name=l51 sig_type=std_logic lab=vdd}
T {second-stage source 115 uA} 40 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 640 0 0 {name=MP4
l=1u
w=184u
ng=23
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 670 0 0 {name=l52 sig_type=std_logic lab=von}
C {devices/lab_pin.sym} 500 640 0 1 {name=l53 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 540 610 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 640 0 0 {name=l55 sig_type=std_logic lab=vdd}
T {second-stage source, as MP3} 560 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 640 0 0 {name=RZ1
w=1u
l=6.69u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1040 610 0 0 {name=l56 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1040 670 0 0 {name=l57 sig_type=std_logic lab=z1}
T {nulling resistor 1800 ohm, zero near the second pole} 1080 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 640 0 0 {name=RZ2
w=1u
l=6.69u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1560 610 0 0 {name=l58 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1560 670 0 0 {name=l59 sig_type=std_logic lab=z2}
T {nulling resistor, as RZ1} 1600 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2080 640 0 0 {name=CC1
model=cap_cmim
w=31.6u
l=31.6u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 610 0 0 {name=l60 sig_type=std_logic lab=z1}
C {devices/lab_pin.sym} 2080 670 0 0 {name=l61 sig_type=std_logic lab=vop}
T {Miller capacitor 1.50 pF} 2120 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 640 0 0 {name=CC2
model=cap_cmim
w=31.6u
l=31.6u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2600 610 0 0 {name=l62 sig_type=std_logic lab=z2}
C {devices/lab_pin.sym} 2600 670 0 0 {name=l63 sig_type=std_logic lab=von}
T {Miller capacitor, as CC1} 2640 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MTC
l=1u
w=32u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 990 0 0 {name=l64 sig_type=std_logic lab=cmt}
C {devices/lab_pin.sym} -20 960 0 1 {name=l65 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 930 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 960 0 0 {name=l67 sig_type=std_logic lab=vdd}
T {CMFB tail 20 uA} 40 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 960 0 0 {name=MPC1
l=0.5u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 990 0 0 {name=l68 sig_type=std_logic lab=ncmfb}
C {devices/lab_pin.sym} 500 960 0 1 {name=l69 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 540 930 0 0 {name=l70 sig_type=std_logic lab=cmt}
C {devices/lab_pin.sym} 540 960 0 0 {name=l71 sig_type=std_logic lab=cmt}
T {CMFB pair, sense side, body on its tail} 560 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 960 0 0 {name=MPC2
l=0.5u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 990 0 0 {name=l72 sig_type=std_logic lab=ndump}
C {devices/lab_pin.sym} 1020 960 0 1 {name=l73 sig_type=std_logic lab=vcmref}
C {devices/lab_pin.sym} 1060 930 0 0 {name=l74 sig_type=std_logic lab=cmt}
C {devices/lab_pin.sym} 1060 960 0 0 {name=l75 sig_type=std_logic lab=cmt}
T {CMFB pair, reference side} 1080 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 960 0 0 {name=MNC1
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 930 0 0 {name=l76 sig_type=std_logic lab=ncmfb}
C {devices/lab_pin.sym} 1540 960 0 1 {name=l77 sig_type=std_logic lab=ncmfb}
C {devices/lab_pin.sym} 1580 990 0 0 {name=l78 sig_type=std_logic lab=sc1}
C {devices/lab_pin.sym} 1580 960 0 0 {name=l79 sig_type=std_logic lab=vss}
T {CMFB diode, mirrors into the loads} 1600 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 960 0 0 {name=MNC2
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 930 0 0 {name=l80 sig_type=std_logic lab=ndump}
C {devices/lab_pin.sym} 2060 960 0 1 {name=l81 sig_type=std_logic lab=ndump}
C {devices/lab_pin.sym} 2100 990 0 0 {name=l82 sig_type=std_logic lab=sc2}
C {devices/lab_pin.sym} 2100 960 0 0 {name=l83 sig_type=std_logic lab=vss}
T {dummy diode, equal drain level for MPC2} 2120 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 960 0 0 {name=RS1
w=0.5u
l=194u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2600 930 0 0 {name=l84 sig_type=std_logic lab=vop}
C {devices/lab_pin.sym} 2600 990 0 0 {name=l85 sig_type=std_logic lab=cms}
T {CM sense 100 kohm, light load on the output} 2640 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1280 0 0 {name=RS2
w=0.5u
l=194u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 1250 0 0 {name=l86 sig_type=std_logic lab=von}
C {devices/lab_pin.sym} 0 1310 0 0 {name=l87 sig_type=std_logic lab=cms}
T {CM sense, as RS1} 40 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1280 0 0 {name=CS1
model=cap_cmim
w=8.11u
l=8.11u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 520 1250 0 0 {name=l88 sig_type=std_logic lab=vop}
C {devices/lab_pin.sym} 520 1310 0 0 {name=l89 sig_type=std_logic lab=cms}
T {bypass of RS1 against the CMFB gate load} 560 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1280 0 0 {name=CS2
model=cap_cmim
w=8.11u
l=8.11u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 1250 0 0 {name=l90 sig_type=std_logic lab=von}
C {devices/lab_pin.sym} 1040 1310 0 0 {name=l91 sig_type=std_logic lab=cms}
T {bypass of RS2} 1080 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 1280 0 0 {name=RD1
w=0.5u
l=7.03u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1560 1250 0 0 {name=l92 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1560 1310 0 0 {name=l93 sig_type=std_logic lab=vss}
T {degenerates MN1 by about 0.075 V against its 1/f noise; more would starve it at ff, 125 C, 1.08 V} 1600 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2080 1280 0 0 {name=RD2
w=0.5u
l=7.03u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2080 1250 0 0 {name=l94 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 2080 1310 0 0 {name=l95 sig_type=std_logic lab=vss}
T {degenerates MN2, as RD1} 2120 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 1280 0 0 {name=RDC1
w=0.5u
l=14.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2600 1250 0 0 {name=l96 sig_type=std_logic lab=sc1}
C {devices/lab_pin.sym} 2600 1310 0 0 {name=l97 sig_type=std_logic lab=vss}
T {degenerates MNC1, 2 times RD1 for the mirror ratio} 2640 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=RDC2
w=0.5u
l=14.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l98 sig_type=std_logic lab=sc2}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l99 sig_type=std_logic lab=vss}
T {degenerates MNC2, as RDC1} 40 1640 0 0 0.2 0.2 {}
C {devices/ipin.sym} 1600 -200 0 0 {name=p8 lab=rst}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2240 0 0 {name=MRST
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2210 0 0 {name=lr0 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -20 2240 0 1 {name=lr1 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 2270 0 0 {name=lr2 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 20 2240 0 0 {name=lr3 sig_type=std_logic lab=vss}
T {joins x1 and x2 in reset, so the Miller capacitors keep no differential charge; an NMOS, because x1 sits near 0.5 V where a PMOS would not conduct at ss, -40 C} 40 2280 0 0 0.2 0.2 {}
