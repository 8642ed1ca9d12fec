v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -200 0 0 {name=p0 lab=inp}
C {devices/iopin.sym} 200 -200 0 0 {name=p1 lab=inn}
C {devices/iopin.sym} 400 -200 0 0 {name=p2 lab=r1p}
C {devices/iopin.sym} 600 -200 0 0 {name=p3 lab=r1n}
C {devices/iopin.sym} 800 -200 0 0 {name=p4 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1_p_s0_0
w=0.5u
l=236.030u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l0 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l1 sig_type=std_logic lab=r1p}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=R1_p_s0_1
w=0.5u
l=236.030u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 240 30 0 0 {name=l3 sig_type=std_logic lab=r1p}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=R1_p_s0_2
w=0.5u
l=236.030u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l4 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 480 30 0 0 {name=l5 sig_type=std_logic lab=r1p}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=R1_n_s0_0
w=0.5u
l=236.030u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 130 0 0 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 0 190 0 0 {name=l7 sig_type=std_logic lab=r1n}
C {sg13g2_pr/rppd.sym} 240 160 0 0 {name=R1_n_s0_1
w=0.5u
l=236.030u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 240 130 0 0 {name=l8 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 240 190 0 0 {name=l9 sig_type=std_logic lab=r1n}
C {sg13g2_pr/rppd.sym} 480 160 0 0 {name=R1_n_s0_2
w=0.5u
l=236.030u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 480 130 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 480 190 0 0 {name=l11 sig_type=std_logic lab=r1n}
T {Three parallel segments a side at the taps' width; lengths are solved by model/rppd_segments.py from spice/loop_values.sp (int1_r1) and checked by tests/test_rppd_segments.py} 0 -300 0 0 0.25 0.25 {}
