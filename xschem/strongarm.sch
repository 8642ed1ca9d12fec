v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} 320 0 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} 640 0 0 0 {name=p2 lab=clk}
C {devices/ipin.sym} 1600 0 0 0 {name=p5 lab=inp}
C {devices/ipin.sym} 0 240 0 0 {name=p6 lab=inn}
C {devices/opin.sym} 1600 240 0 0 {name=p11 lab=outp}
C {devices/opin.sym} 0 480 0 0 {name=p12 lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 480 0 0 {name=MPCK
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 510 0 0 {name=l14 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 300 480 0 0 {name=l15 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 340 450 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 480 0 0 {name=l17 sig_type=std_logic lab=vdd}
T {clock inverter, drives the tail and the four reset gates} 380 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 480 0 0 {name=MNCK
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 450 0 0 {name=l20 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 620 480 0 0 {name=l21 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 660 510 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 480 0 0 {name=l23 sig_type=std_logic lab=vss}
T {clock inverter} 700 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 720 0 0 {name=MT1
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 750 0 0 {name=l50 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 300 720 0 0 {name=l51 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 340 690 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 720 0 0 {name=l53 sig_type=std_logic lab=vdd}
T {tail switch, sized for decision speed at ss} 380 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 720 0 0 {name=MI1
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 750 0 0 {name=l68 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1260 720 0 0 {name=l69 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1300 690 0 0 {name=l70 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1300 720 0 0 {name=l71 sig_type=std_logic lab=vdd}
T {input pair, minimum length for speed, offset is shaped by the loop} 1340 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 720 0 0 {name=MI2
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 750 0 0 {name=l74 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1580 720 0 0 {name=l75 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1620 690 0 0 {name=l76 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1620 720 0 0 {name=l77 sig_type=std_logic lab=vdd}
T {input pair} 1660 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1200 0 0 {name=MLP1
l=0.13u
w=4u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 1230 0 0 {name=l130 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1260 1200 0 0 {name=l131 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1300 1170 0 0 {name=l132 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1300 1200 0 0 {name=l133 sig_type=std_logic lab=vdd}
T {cross-coupled PMOS, four fingers for the interleaved layout row} 1340 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MLP2
l=0.13u
w=4u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l136 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l137 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l138 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l139 sig_type=std_logic lab=vdd}
T {cross-coupled PMOS} 1660 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MLN1
l=0.13u
w=2u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l142 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l143 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l144 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1440 0 0 {name=l145 sig_type=std_logic lab=vss}
T {cross-coupled NMOS, four fingers for the interleaved layout row} 60 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1440 0 0 {name=MLN2
l=0.13u
w=2u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 1410 0 0 {name=l148 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 300 1440 0 0 {name=l149 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 340 1470 0 0 {name=l150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 1440 0 0 {name=l151 sig_type=std_logic lab=vss}
T {cross-coupled NMOS} 380 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1440 0 0 {name=MS1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 1410 0 0 {name=l154 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 620 1440 0 0 {name=l155 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 660 1470 0 0 {name=l156 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 1440 0 0 {name=l157 sig_type=std_logic lab=vss}
T {reset switch while clk is low} 700 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1440 0 0 {name=MS2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 1410 0 0 {name=l160 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 940 1440 0 0 {name=l161 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 980 1470 0 0 {name=l162 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 1440 0 0 {name=l163 sig_type=std_logic lab=vss}
T {reset switch while clk is low} 1020 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1440 0 0 {name=MS3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 1410 0 0 {name=l166 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1260 1440 0 0 {name=l167 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1300 1470 0 0 {name=l168 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 1440 0 0 {name=l169 sig_type=std_logic lab=vss}
T {reset switch while clk is low} 1340 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1440 0 0 {name=MS4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 1410 0 0 {name=l172 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1580 1440 0 0 {name=l173 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l174 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1440 0 0 {name=l175 sig_type=std_logic lab=vss}
T {reset switch while clk is low} 1660 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1680 0 0 {name=MOP1
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 1710 0 0 {name=l190 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 620 1680 0 0 {name=l191 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 660 1650 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 1680 0 0 {name=l193 sig_type=std_logic lab=vdd}
T {output inverter, one SR latch input as its load} 700 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1680 0 0 {name=MON1
l=0.13u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 1650 0 0 {name=l196 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 940 1680 0 0 {name=l197 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 980 1710 0 0 {name=l198 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 1680 0 0 {name=l199 sig_type=std_logic lab=vss}
T {output inverter} 1020 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1680 0 0 {name=MOP2
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 1710 0 0 {name=l202 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1260 1680 0 0 {name=l203 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1300 1650 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 1680 0 0 {name=l205 sig_type=std_logic lab=vdd}
T {output inverter} 1340 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1680 0 0 {name=MON2
l=0.13u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 1650 0 0 {name=l208 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1580 1680 0 0 {name=l209 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1620 1710 0 0 {name=l210 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1680 0 0 {name=l211 sig_type=std_logic lab=vss}
T {output inverter} 1660 1720 0 0 0.2 0.2 {}
