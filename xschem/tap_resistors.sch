v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -200 0 0 {name=p0 lab=tapp0}
C {devices/iopin.sym} 200 -200 0 0 {name=p1 lab=tapp1}
C {devices/iopin.sym} 400 -200 0 0 {name=p2 lab=tapp2}
C {devices/iopin.sym} 600 -200 0 0 {name=p3 lab=tapp3}
C {devices/iopin.sym} 800 -200 0 0 {name=p4 lab=tapp4}
C {devices/iopin.sym} 1000 -200 0 0 {name=p5 lab=tapp5}
C {devices/iopin.sym} 1200 -200 0 0 {name=p6 lab=tapp6}
C {devices/iopin.sym} 1400 -200 0 0 {name=p7 lab=tapp7}
C {devices/iopin.sym} 1600 -200 0 0 {name=p8 lab=tapn0}
C {devices/iopin.sym} 1800 -200 0 0 {name=p9 lab=tapn1}
C {devices/iopin.sym} 2000 -200 0 0 {name=p10 lab=tapn2}
C {devices/iopin.sym} 2200 -200 0 0 {name=p11 lab=tapn3}
C {devices/iopin.sym} 2400 -200 0 0 {name=p12 lab=tapn4}
C {devices/iopin.sym} 2600 -200 0 0 {name=p13 lab=tapn5}
C {devices/iopin.sym} 2800 -200 0 0 {name=p14 lab=tapn6}
C {devices/iopin.sym} 3000 -200 0 0 {name=p15 lab=tapn7}
C {devices/iopin.sym} 3200 -200 0 0 {name=p16 lab=outp}
C {devices/iopin.sym} 3400 -200 0 0 {name=p17 lab=outn}
C {devices/iopin.sym} 3600 -200 0 0 {name=p18 lab=nrz_tapp}
C {devices/iopin.sym} 3800 -200 0 0 {name=p19 lab=nrz_tapn}
C {devices/iopin.sym} 4000 -200 0 0 {name=p20 lab=nrzp}
C {devices/iopin.sym} 4200 -200 0 0 {name=p21 lab=nrzn}
C {devices/iopin.sym} 4400 -200 0 0 {name=p22 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rtap_p0_s0
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l0 sig_type=std_logic lab=tapp0}
C {devices/lab_pin.sym} 0 30 0 0 {name=l1 sig_type=std_logic lab=tapp0_1}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=Rtap_p0_s1
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l2 sig_type=std_logic lab=tapp0_1}
C {devices/lab_pin.sym} 240 30 0 0 {name=l3 sig_type=std_logic lab=tapp0_2}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=Rtap_p0_s2
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l4 sig_type=std_logic lab=tapp0_2}
C {devices/lab_pin.sym} 480 30 0 0 {name=l5 sig_type=std_logic lab=tapp0_3}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=Rtap_p0_s3
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l6 sig_type=std_logic lab=tapp0_3}
C {devices/lab_pin.sym} 720 30 0 0 {name=l7 sig_type=std_logic lab=outp}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=Rtap_n0_s0
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 130 0 0 {name=l8 sig_type=std_logic lab=tapn0}
C {devices/lab_pin.sym} 0 190 0 0 {name=l9 sig_type=std_logic lab=tapn0_1}
C {sg13g2_pr/rppd.sym} 240 160 0 0 {name=Rtap_n0_s1
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 240 130 0 0 {name=l10 sig_type=std_logic lab=tapn0_1}
C {devices/lab_pin.sym} 240 190 0 0 {name=l11 sig_type=std_logic lab=tapn0_2}
C {sg13g2_pr/rppd.sym} 480 160 0 0 {name=Rtap_n0_s2
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 480 130 0 0 {name=l12 sig_type=std_logic lab=tapn0_2}
C {devices/lab_pin.sym} 480 190 0 0 {name=l13 sig_type=std_logic lab=tapn0_3}
C {sg13g2_pr/rppd.sym} 720 160 0 0 {name=Rtap_n0_s3
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 720 130 0 0 {name=l14 sig_type=std_logic lab=tapn0_3}
C {devices/lab_pin.sym} 720 190 0 0 {name=l15 sig_type=std_logic lab=outn}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=Rtap_p1_s0
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 290 0 0 {name=l16 sig_type=std_logic lab=tapp1}
C {devices/lab_pin.sym} 0 350 0 0 {name=l17 sig_type=std_logic lab=tapp1_1}
C {sg13g2_pr/rppd.sym} 240 320 0 0 {name=Rtap_p1_s1
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 240 290 0 0 {name=l18 sig_type=std_logic lab=tapp1_1}
C {devices/lab_pin.sym} 240 350 0 0 {name=l19 sig_type=std_logic lab=tapp1_2}
C {sg13g2_pr/rppd.sym} 480 320 0 0 {name=Rtap_p1_s2
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 480 290 0 0 {name=l20 sig_type=std_logic lab=tapp1_2}
C {devices/lab_pin.sym} 480 350 0 0 {name=l21 sig_type=std_logic lab=tapp1_3}
C {sg13g2_pr/rppd.sym} 720 320 0 0 {name=Rtap_p1_s3
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 720 290 0 0 {name=l22 sig_type=std_logic lab=tapp1_3}
C {devices/lab_pin.sym} 720 350 0 0 {name=l23 sig_type=std_logic lab=outp}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=Rtap_n1_s0
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 450 0 0 {name=l24 sig_type=std_logic lab=tapn1}
C {devices/lab_pin.sym} 0 510 0 0 {name=l25 sig_type=std_logic lab=tapn1_1}
C {sg13g2_pr/rppd.sym} 240 480 0 0 {name=Rtap_n1_s1
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 240 450 0 0 {name=l26 sig_type=std_logic lab=tapn1_1}
C {devices/lab_pin.sym} 240 510 0 0 {name=l27 sig_type=std_logic lab=tapn1_2}
C {sg13g2_pr/rppd.sym} 480 480 0 0 {name=Rtap_n1_s2
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 480 450 0 0 {name=l28 sig_type=std_logic lab=tapn1_2}
C {devices/lab_pin.sym} 480 510 0 0 {name=l29 sig_type=std_logic lab=tapn1_3}
C {sg13g2_pr/rppd.sym} 720 480 0 0 {name=Rtap_n1_s3
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 720 450 0 0 {name=l30 sig_type=std_logic lab=tapn1_3}
C {devices/lab_pin.sym} 720 510 0 0 {name=l31 sig_type=std_logic lab=outn}
C {sg13g2_pr/rppd.sym} 0 640 0 0 {name=Rtap_p2_s0
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 610 0 0 {name=l32 sig_type=std_logic lab=tapp2}
C {devices/lab_pin.sym} 0 670 0 0 {name=l33 sig_type=std_logic lab=tapp2_1}
C {sg13g2_pr/rppd.sym} 240 640 0 0 {name=Rtap_p2_s1
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 240 610 0 0 {name=l34 sig_type=std_logic lab=tapp2_1}
C {devices/lab_pin.sym} 240 670 0 0 {name=l35 sig_type=std_logic lab=tapp2_2}
C {sg13g2_pr/rppd.sym} 480 640 0 0 {name=Rtap_p2_s2
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 480 610 0 0 {name=l36 sig_type=std_logic lab=tapp2_2}
C {devices/lab_pin.sym} 480 670 0 0 {name=l37 sig_type=std_logic lab=tapp2_3}
C {sg13g2_pr/rppd.sym} 720 640 0 0 {name=Rtap_p2_s3
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 720 610 0 0 {name=l38 sig_type=std_logic lab=tapp2_3}
C {devices/lab_pin.sym} 720 670 0 0 {name=l39 sig_type=std_logic lab=outp}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=Rtap_n2_s0
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 770 0 0 {name=l40 sig_type=std_logic lab=tapn2}
C {devices/lab_pin.sym} 0 830 0 0 {name=l41 sig_type=std_logic lab=tapn2_1}
C {sg13g2_pr/rppd.sym} 240 800 0 0 {name=Rtap_n2_s1
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 240 770 0 0 {name=l42 sig_type=std_logic lab=tapn2_1}
C {devices/lab_pin.sym} 240 830 0 0 {name=l43 sig_type=std_logic lab=tapn2_2}
C {sg13g2_pr/rppd.sym} 480 800 0 0 {name=Rtap_n2_s2
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 480 770 0 0 {name=l44 sig_type=std_logic lab=tapn2_2}
C {devices/lab_pin.sym} 480 830 0 0 {name=l45 sig_type=std_logic lab=tapn2_3}
C {sg13g2_pr/rppd.sym} 720 800 0 0 {name=Rtap_n2_s3
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 720 770 0 0 {name=l46 sig_type=std_logic lab=tapn2_3}
C {devices/lab_pin.sym} 720 830 0 0 {name=l47 sig_type=std_logic lab=outn}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=Rtap_p3_s0
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 930 0 0 {name=l48 sig_type=std_logic lab=tapp3}
C {devices/lab_pin.sym} 0 990 0 0 {name=l49 sig_type=std_logic lab=tapp3_1}
C {sg13g2_pr/rppd.sym} 240 960 0 0 {name=Rtap_p3_s1
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 240 930 0 0 {name=l50 sig_type=std_logic lab=tapp3_1}
C {devices/lab_pin.sym} 240 990 0 0 {name=l51 sig_type=std_logic lab=tapp3_2}
C {sg13g2_pr/rppd.sym} 480 960 0 0 {name=Rtap_p3_s2
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 480 930 0 0 {name=l52 sig_type=std_logic lab=tapp3_2}
C {devices/lab_pin.sym} 480 990 0 0 {name=l53 sig_type=std_logic lab=tapp3_3}
C {sg13g2_pr/rppd.sym} 720 960 0 0 {name=Rtap_p3_s3
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 720 930 0 0 {name=l54 sig_type=std_logic lab=tapp3_3}
C {devices/lab_pin.sym} 720 990 0 0 {name=l55 sig_type=std_logic lab=outp}
C {sg13g2_pr/rppd.sym} 0 1120 0 0 {name=Rtap_n3_s0
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 1090 0 0 {name=l56 sig_type=std_logic lab=tapn3}
C {devices/lab_pin.sym} 0 1150 0 0 {name=l57 sig_type=std_logic lab=tapn3_1}
C {sg13g2_pr/rppd.sym} 240 1120 0 0 {name=Rtap_n3_s1
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 240 1090 0 0 {name=l58 sig_type=std_logic lab=tapn3_1}
C {devices/lab_pin.sym} 240 1150 0 0 {name=l59 sig_type=std_logic lab=tapn3_2}
C {sg13g2_pr/rppd.sym} 480 1120 0 0 {name=Rtap_n3_s2
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 480 1090 0 0 {name=l60 sig_type=std_logic lab=tapn3_2}
C {devices/lab_pin.sym} 480 1150 0 0 {name=l61 sig_type=std_logic lab=tapn3_3}
C {sg13g2_pr/rppd.sym} 720 1120 0 0 {name=Rtap_n3_s3
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 720 1090 0 0 {name=l62 sig_type=std_logic lab=tapn3_3}
C {devices/lab_pin.sym} 720 1150 0 0 {name=l63 sig_type=std_logic lab=outn}
C {sg13g2_pr/rppd.sym} 0 1280 0 0 {name=Rtap_p4_s0
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 1250 0 0 {name=l64 sig_type=std_logic lab=tapp4}
C {devices/lab_pin.sym} 0 1310 0 0 {name=l65 sig_type=std_logic lab=tapp4_1}
C {sg13g2_pr/rppd.sym} 240 1280 0 0 {name=Rtap_p4_s1
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 240 1250 0 0 {name=l66 sig_type=std_logic lab=tapp4_1}
C {devices/lab_pin.sym} 240 1310 0 0 {name=l67 sig_type=std_logic lab=tapp4_2}
C {sg13g2_pr/rppd.sym} 480 1280 0 0 {name=Rtap_p4_s2
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 480 1250 0 0 {name=l68 sig_type=std_logic lab=tapp4_2}
C {devices/lab_pin.sym} 480 1310 0 0 {name=l69 sig_type=std_logic lab=tapp4_3}
C {sg13g2_pr/rppd.sym} 720 1280 0 0 {name=Rtap_p4_s3
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 720 1250 0 0 {name=l70 sig_type=std_logic lab=tapp4_3}
C {devices/lab_pin.sym} 720 1310 0 0 {name=l71 sig_type=std_logic lab=outp}
C {sg13g2_pr/rppd.sym} 0 1440 0 0 {name=Rtap_n4_s0
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 1410 0 0 {name=l72 sig_type=std_logic lab=tapn4}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l73 sig_type=std_logic lab=tapn4_1}
C {sg13g2_pr/rppd.sym} 240 1440 0 0 {name=Rtap_n4_s1
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 240 1410 0 0 {name=l74 sig_type=std_logic lab=tapn4_1}
C {devices/lab_pin.sym} 240 1470 0 0 {name=l75 sig_type=std_logic lab=tapn4_2}
C {sg13g2_pr/rppd.sym} 480 1440 0 0 {name=Rtap_n4_s2
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 480 1410 0 0 {name=l76 sig_type=std_logic lab=tapn4_2}
C {devices/lab_pin.sym} 480 1470 0 0 {name=l77 sig_type=std_logic lab=tapn4_3}
C {sg13g2_pr/rppd.sym} 720 1440 0 0 {name=Rtap_n4_s3
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 720 1410 0 0 {name=l78 sig_type=std_logic lab=tapn4_3}
C {devices/lab_pin.sym} 720 1470 0 0 {name=l79 sig_type=std_logic lab=outn}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=Rtap_p5_s0
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l80 sig_type=std_logic lab=tapp5}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l81 sig_type=std_logic lab=tapp5_1}
C {sg13g2_pr/rppd.sym} 240 1600 0 0 {name=Rtap_p5_s1
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 240 1570 0 0 {name=l82 sig_type=std_logic lab=tapp5_1}
C {devices/lab_pin.sym} 240 1630 0 0 {name=l83 sig_type=std_logic lab=tapp5_2}
C {sg13g2_pr/rppd.sym} 480 1600 0 0 {name=Rtap_p5_s2
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 480 1570 0 0 {name=l84 sig_type=std_logic lab=tapp5_2}
C {devices/lab_pin.sym} 480 1630 0 0 {name=l85 sig_type=std_logic lab=tapp5_3}
C {sg13g2_pr/rppd.sym} 720 1600 0 0 {name=Rtap_p5_s3
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 720 1570 0 0 {name=l86 sig_type=std_logic lab=tapp5_3}
C {devices/lab_pin.sym} 720 1630 0 0 {name=l87 sig_type=std_logic lab=outp}
C {sg13g2_pr/rppd.sym} 0 1760 0 0 {name=Rtap_n5_s0
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 1730 0 0 {name=l88 sig_type=std_logic lab=tapn5}
C {devices/lab_pin.sym} 0 1790 0 0 {name=l89 sig_type=std_logic lab=tapn5_1}
C {sg13g2_pr/rppd.sym} 240 1760 0 0 {name=Rtap_n5_s1
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 240 1730 0 0 {name=l90 sig_type=std_logic lab=tapn5_1}
C {devices/lab_pin.sym} 240 1790 0 0 {name=l91 sig_type=std_logic lab=tapn5_2}
C {sg13g2_pr/rppd.sym} 480 1760 0 0 {name=Rtap_n5_s2
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 480 1730 0 0 {name=l92 sig_type=std_logic lab=tapn5_2}
C {devices/lab_pin.sym} 480 1790 0 0 {name=l93 sig_type=std_logic lab=tapn5_3}
C {sg13g2_pr/rppd.sym} 720 1760 0 0 {name=Rtap_n5_s3
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 720 1730 0 0 {name=l94 sig_type=std_logic lab=tapn5_3}
C {devices/lab_pin.sym} 720 1790 0 0 {name=l95 sig_type=std_logic lab=outn}
C {sg13g2_pr/rppd.sym} 0 1920 0 0 {name=Rtap_p6_s0
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 1890 0 0 {name=l96 sig_type=std_logic lab=tapp6}
C {devices/lab_pin.sym} 0 1950 0 0 {name=l97 sig_type=std_logic lab=tapp6_1}
C {sg13g2_pr/rppd.sym} 240 1920 0 0 {name=Rtap_p6_s1
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 240 1890 0 0 {name=l98 sig_type=std_logic lab=tapp6_1}
C {devices/lab_pin.sym} 240 1950 0 0 {name=l99 sig_type=std_logic lab=tapp6_2}
C {sg13g2_pr/rppd.sym} 480 1920 0 0 {name=Rtap_p6_s2
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 480 1890 0 0 {name=l100 sig_type=std_logic lab=tapp6_2}
C {devices/lab_pin.sym} 480 1950 0 0 {name=l101 sig_type=std_logic lab=tapp6_3}
C {sg13g2_pr/rppd.sym} 720 1920 0 0 {name=Rtap_p6_s3
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 720 1890 0 0 {name=l102 sig_type=std_logic lab=tapp6_3}
C {devices/lab_pin.sym} 720 1950 0 0 {name=l103 sig_type=std_logic lab=outp}
C {sg13g2_pr/rppd.sym} 0 2080 0 0 {name=Rtap_n6_s0
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 2050 0 0 {name=l104 sig_type=std_logic lab=tapn6}
C {devices/lab_pin.sym} 0 2110 0 0 {name=l105 sig_type=std_logic lab=tapn6_1}
C {sg13g2_pr/rppd.sym} 240 2080 0 0 {name=Rtap_n6_s1
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 240 2050 0 0 {name=l106 sig_type=std_logic lab=tapn6_1}
C {devices/lab_pin.sym} 240 2110 0 0 {name=l107 sig_type=std_logic lab=tapn6_2}
C {sg13g2_pr/rppd.sym} 480 2080 0 0 {name=Rtap_n6_s2
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 480 2050 0 0 {name=l108 sig_type=std_logic lab=tapn6_2}
C {devices/lab_pin.sym} 480 2110 0 0 {name=l109 sig_type=std_logic lab=tapn6_3}
C {sg13g2_pr/rppd.sym} 720 2080 0 0 {name=Rtap_n6_s3
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 720 2050 0 0 {name=l110 sig_type=std_logic lab=tapn6_3}
C {devices/lab_pin.sym} 720 2110 0 0 {name=l111 sig_type=std_logic lab=outn}
C {sg13g2_pr/rppd.sym} 0 2240 0 0 {name=Rtap_p7_s0
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 2210 0 0 {name=l112 sig_type=std_logic lab=tapp7}
C {devices/lab_pin.sym} 0 2270 0 0 {name=l113 sig_type=std_logic lab=tapp7_1}
C {sg13g2_pr/rppd.sym} 240 2240 0 0 {name=Rtap_p7_s1
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 240 2210 0 0 {name=l114 sig_type=std_logic lab=tapp7_1}
C {devices/lab_pin.sym} 240 2270 0 0 {name=l115 sig_type=std_logic lab=tapp7_2}
C {sg13g2_pr/rppd.sym} 480 2240 0 0 {name=Rtap_p7_s2
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 480 2210 0 0 {name=l116 sig_type=std_logic lab=tapp7_2}
C {devices/lab_pin.sym} 480 2270 0 0 {name=l117 sig_type=std_logic lab=tapp7_3}
C {sg13g2_pr/rppd.sym} 720 2240 0 0 {name=Rtap_p7_s3
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 720 2210 0 0 {name=l118 sig_type=std_logic lab=tapp7_3}
C {devices/lab_pin.sym} 720 2270 0 0 {name=l119 sig_type=std_logic lab=outp}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=Rtap_n7_s0
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l120 sig_type=std_logic lab=tapn7}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l121 sig_type=std_logic lab=tapn7_1}
C {sg13g2_pr/rppd.sym} 240 2400 0 0 {name=Rtap_n7_s1
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 240 2370 0 0 {name=l122 sig_type=std_logic lab=tapn7_1}
C {devices/lab_pin.sym} 240 2430 0 0 {name=l123 sig_type=std_logic lab=tapn7_2}
C {sg13g2_pr/rppd.sym} 480 2400 0 0 {name=Rtap_n7_s2
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 480 2370 0 0 {name=l124 sig_type=std_logic lab=tapn7_2}
C {devices/lab_pin.sym} 480 2430 0 0 {name=l125 sig_type=std_logic lab=tapn7_3}
C {sg13g2_pr/rppd.sym} 720 2400 0 0 {name=Rtap_n7_s3
w=0.5u
l=251.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 720 2370 0 0 {name=l126 sig_type=std_logic lab=tapn7_3}
C {devices/lab_pin.sym} 720 2430 0 0 {name=l127 sig_type=std_logic lab=outn}
C {sg13g2_pr/rppd.sym} 0 2560 0 0 {name=Rc_p_s0
w=0.5u
l=58.675u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 2530 0 0 {name=l128 sig_type=std_logic lab=nrz_tapp}
C {devices/lab_pin.sym} 0 2590 0 0 {name=l129 sig_type=std_logic lab=nrz_tapp_1}
C {sg13g2_pr/rppd.sym} 240 2560 0 0 {name=Rc_p_s1
w=0.5u
l=58.675u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 240 2530 0 0 {name=l130 sig_type=std_logic lab=nrz_tapp_1}
C {devices/lab_pin.sym} 240 2590 0 0 {name=l131 sig_type=std_logic lab=nrzp}
C {sg13g2_pr/rppd.sym} 0 2720 0 0 {name=Rc_n_s0
w=0.5u
l=58.675u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 2690 0 0 {name=l132 sig_type=std_logic lab=nrz_tapn}
C {devices/lab_pin.sym} 0 2750 0 0 {name=l133 sig_type=std_logic lab=nrz_tapn_1}
C {sg13g2_pr/rppd.sym} 240 2720 0 0 {name=Rc_n_s1
w=0.5u
l=58.675u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 240 2690 0 0 {name=l134 sig_type=std_logic lab=nrz_tapn_1}
C {devices/lab_pin.sym} 240 2750 0 0 {name=l135 sig_type=std_logic lab=nrzn}
T {Segment lengths are solved by model/rppd_segments.py from spice/loop_values.sp (fir_rtap, fir_rc); tests/test_rppd_segments.py checks them} 0 -300 0 0 0.25 0.25 {}
T {Each tap is four straight segments in series, so the netlist carries the tap's distributed RC lag} 0 -340 0 0 0.25 0.25 {}
