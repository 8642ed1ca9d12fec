v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -200 0 0 {name=p0 lab=inp}
C {devices/iopin.sym} 200 -200 0 0 {name=p1 lab=inn}
C {devices/iopin.sym} 400 -200 0 0 {name=p2 lab=vgp}
C {devices/iopin.sym} 600 -200 0 0 {name=p3 lab=vgn}
C {devices/iopin.sym} 800 -200 0 0 {name=p4 lab=zp}
C {devices/iopin.sym} 1000 -200 0 0 {name=p5 lab=zn}
C {devices/iopin.sym} 1200 -200 0 0 {name=p6 lab=thp}
C {devices/iopin.sym} 1400 -200 0 0 {name=p7 lab=thn}
C {devices/iopin.sym} 1600 -200 0 0 {name=p8 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R2_p_s0_0
w=0.5u
l=261.965u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l0 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l1 sig_type=std_logic lab=vgp}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=R2_p_s0_1
w=0.5u
l=261.965u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 240 30 0 0 {name=l3 sig_type=std_logic lab=vgp}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=R2_p_s0_2
w=0.5u
l=261.965u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l4 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 480 30 0 0 {name=l5 sig_type=std_logic lab=vgp}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=R2_n_s0_0
w=0.5u
l=261.965u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 130 0 0 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 0 190 0 0 {name=l7 sig_type=std_logic lab=vgn}
C {sg13g2_pr/rppd.sym} 240 160 0 0 {name=R2_n_s0_1
w=0.5u
l=261.965u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 240 130 0 0 {name=l8 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 240 190 0 0 {name=l9 sig_type=std_logic lab=vgn}
C {sg13g2_pr/rppd.sym} 480 160 0 0 {name=R2_n_s0_2
w=0.5u
l=261.965u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 480 130 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 480 190 0 0 {name=l11 sig_type=std_logic lab=vgn}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=Rz_p_s0_0
w=0.5u
l=15.190u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 290 0 0 {name=l12 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 0 350 0 0 {name=l13 sig_type=std_logic lab=zp}
C {sg13g2_pr/rppd.sym} 240 320 0 0 {name=Rz_p_s0_1
w=0.5u
l=15.190u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 240 290 0 0 {name=l14 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 240 350 0 0 {name=l15 sig_type=std_logic lab=zp}
C {sg13g2_pr/rppd.sym} 480 320 0 0 {name=Rz_p_s0_2
w=0.5u
l=15.190u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 480 290 0 0 {name=l16 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 480 350 0 0 {name=l17 sig_type=std_logic lab=zp}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=Rz_n_s0_0
w=0.5u
l=15.190u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 450 0 0 {name=l18 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 0 510 0 0 {name=l19 sig_type=std_logic lab=zn}
C {sg13g2_pr/rppd.sym} 240 480 0 0 {name=Rz_n_s0_1
w=0.5u
l=15.190u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 240 450 0 0 {name=l20 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 240 510 0 0 {name=l21 sig_type=std_logic lab=zn}
C {sg13g2_pr/rppd.sym} 480 480 0 0 {name=Rz_n_s0_2
w=0.5u
l=15.190u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 480 450 0 0 {name=l22 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 480 510 0 0 {name=l23 sig_type=std_logic lab=zn}
C {sg13g2_pr/rppd.sym} 0 640 0 0 {name=Rpd_p_s0_0
w=0.5u
l=248.495u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 610 0 0 {name=l24 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 0 670 0 0 {name=l25 sig_type=std_logic lab=pdp_1}
C {sg13g2_pr/rppd.sym} 240 640 0 0 {name=Rpd_p_s0_1
w=0.5u
l=248.495u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 240 610 0 0 {name=l26 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 240 670 0 0 {name=l27 sig_type=std_logic lab=pdp_1}
C {sg13g2_pr/rppd.sym} 480 640 0 0 {name=Rpd_p_s0_2
w=0.5u
l=248.495u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 480 610 0 0 {name=l28 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 480 670 0 0 {name=l29 sig_type=std_logic lab=pdp_1}
C {sg13g2_pr/rppd.sym} 720 640 0 0 {name=Rpd_p_s1_0
w=0.5u
l=248.495u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 720 610 0 0 {name=l30 sig_type=std_logic lab=pdp_1}
C {devices/lab_pin.sym} 720 670 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 960 640 0 0 {name=Rpd_p_s1_1
w=0.5u
l=248.495u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 960 610 0 0 {name=l32 sig_type=std_logic lab=pdp_1}
C {devices/lab_pin.sym} 960 670 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1200 640 0 0 {name=Rpd_p_s1_2
w=0.5u
l=248.495u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 610 0 0 {name=l34 sig_type=std_logic lab=pdp_1}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=Rpd_n_s0_0
w=0.5u
l=248.495u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 770 0 0 {name=l36 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 0 830 0 0 {name=l37 sig_type=std_logic lab=pdn_1}
C {sg13g2_pr/rppd.sym} 240 800 0 0 {name=Rpd_n_s0_1
w=0.5u
l=248.495u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 240 770 0 0 {name=l38 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 240 830 0 0 {name=l39 sig_type=std_logic lab=pdn_1}
C {sg13g2_pr/rppd.sym} 480 800 0 0 {name=Rpd_n_s0_2
w=0.5u
l=248.495u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 480 770 0 0 {name=l40 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 480 830 0 0 {name=l41 sig_type=std_logic lab=pdn_1}
C {sg13g2_pr/rppd.sym} 720 800 0 0 {name=Rpd_n_s1_0
w=0.5u
l=248.495u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 720 770 0 0 {name=l42 sig_type=std_logic lab=pdn_1}
C {devices/lab_pin.sym} 720 830 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 960 800 0 0 {name=Rpd_n_s1_1
w=0.5u
l=248.495u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 960 770 0 0 {name=l44 sig_type=std_logic lab=pdn_1}
C {devices/lab_pin.sym} 960 830 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=Rpd_n_s1_2
w=0.5u
l=248.495u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l46 sig_type=std_logic lab=pdn_1}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=Rth_p_s0
w=0.5u
l=68.845u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 930 0 0 {name=l48 sig_type=std_logic lab=thp}
C {devices/lab_pin.sym} 0 990 0 0 {name=l49 sig_type=std_logic lab=thp_1}
C {sg13g2_pr/rppd.sym} 240 960 0 0 {name=Rth_p_s1
w=0.5u
l=68.845u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 240 930 0 0 {name=l50 sig_type=std_logic lab=thp_1}
C {devices/lab_pin.sym} 240 990 0 0 {name=l51 sig_type=std_logic lab=thp_2}
C {sg13g2_pr/rppd.sym} 480 960 0 0 {name=Rth_p_s2
w=0.5u
l=68.845u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 480 930 0 0 {name=l52 sig_type=std_logic lab=thp_2}
C {devices/lab_pin.sym} 480 990 0 0 {name=l53 sig_type=std_logic lab=thp_3}
C {sg13g2_pr/rppd.sym} 720 960 0 0 {name=Rth_p_s3
w=0.5u
l=68.845u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 720 930 0 0 {name=l54 sig_type=std_logic lab=thp_3}
C {devices/lab_pin.sym} 720 990 0 0 {name=l55 sig_type=std_logic lab=vgp}
C {sg13g2_pr/rppd.sym} 0 1120 0 0 {name=Rth_n_s0
w=0.5u
l=68.845u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 1090 0 0 {name=l56 sig_type=std_logic lab=thn}
C {devices/lab_pin.sym} 0 1150 0 0 {name=l57 sig_type=std_logic lab=thn_1}
C {sg13g2_pr/rppd.sym} 240 1120 0 0 {name=Rth_n_s1
w=0.5u
l=68.845u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 240 1090 0 0 {name=l58 sig_type=std_logic lab=thn_1}
C {devices/lab_pin.sym} 240 1150 0 0 {name=l59 sig_type=std_logic lab=thn_2}
C {sg13g2_pr/rppd.sym} 480 1120 0 0 {name=Rth_n_s2
w=0.5u
l=68.845u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 480 1090 0 0 {name=l60 sig_type=std_logic lab=thn_2}
C {devices/lab_pin.sym} 480 1150 0 0 {name=l61 sig_type=std_logic lab=thn_3}
C {sg13g2_pr/rppd.sym} 720 1120 0 0 {name=Rth_n_s3
w=0.5u
l=68.845u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 720 1090 0 0 {name=l62 sig_type=std_logic lab=thn_3}
C {devices/lab_pin.sym} 720 1150 0 0 {name=l63 sig_type=std_logic lab=vgn}
T {Every resistor is drawn at the 0.5 um width of Rtap and Rc, three segments in parallel where the pair must match; lengths are solved by model/rppd_segments.py from spice/loop_values.sp (int2_r2, int2_rz, int2_rpd, int2_rth) and checked by tests/test_rppd_segments.py} 0 -300 0 0 0.25 0.25 {}
T {R2 / Rc and R2 / Rth set the trim threshold and Rz / R2 the zero, so a width bias cancels in each} 0 -340 0 0 0.25 0.25 {}
