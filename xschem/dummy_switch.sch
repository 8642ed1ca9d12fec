v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -200 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} 200 -200 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} 400 -200 0 0 {name=p2 lab=a}
C {devices/iopin.sym} 600 -200 0 0 {name=p3 lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN
l=0.13u
w=24u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -20 0 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {always on; Ron / R1 equals the tap switch Ron / Rtap at tt (about 0.27%)} 40 40 0 0 0.2 0.2 {}
T {One wide NMOS rather than parallel ref_switch copies: it sits at the virtual-ground level, where a copy of the tap switch would need 13 instances and still not track} 0 -340 0 0 0.25 0.25 {}
