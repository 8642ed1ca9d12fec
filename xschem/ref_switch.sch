v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} 320 0 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} 640 0 0 0 {name=p2 lab=d}
C {devices/iopin.sym} 960 0 0 0 {name=p3 lab=vrefp}
C {devices/iopin.sym} 1280 0 0 0 {name=p4 lab=vrefn}
C {devices/opin.sym} 1600 0 0 0 {name=p5 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MP
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 0 0 {name=l7 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 240 0 0 {name=l8 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 210 0 0 {name=l9 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 20 240 0 0 {name=l10 sig_type=std_logic lab=vdd}
T {PMOS to VREFP, Ron near 1 kohm at ss -40 C with 0.9 V gate drive; one finger, because Magic extracts every finger as a device and the loop carries eighteen switches} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 240 0 0 {name=MN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 210 0 0 {name=l13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 300 240 0 0 {name=l14 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 340 270 0 0 {name=l15 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 340 240 0 0 {name=l16 sig_type=std_logic lab=vss}
T {NMOS to VREFN, Ron near 0.6 kohm at ss -40 C, gate load under 10 fF for a flip-flop output; one finger like MP} 380 280 0 0 0.2 0.2 {}
