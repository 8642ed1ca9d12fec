.subckt ota1 vdd vss vip vin vop von ibias vcmref rst
XMP1 x1 vip tail tail sg13_lv_pmos w=450u l=1u ng=48 m=1
XMP2 x2 vin tail tail sg13_lv_pmos w=450u l=1u ng=48 m=1
XMN3 vop x1 vss vss sg13_lv_nmos w=24u l=0.18u ng=4 m=1
XMN4 von x2 vss vss sg13_lv_nmos w=24u l=0.18u ng=4 m=1
XMP3 vop ibias vdd vdd sg13_lv_pmos w=184u l=1u ng=23 m=1
XMP4 von ibias vdd vdd sg13_lv_pmos w=184u l=1u ng=23 m=1
XCC1 z1 vop cap_cmim w=31.6u l=31.6u m=1
XCC2 z2 von cap_cmim w=31.6u l=31.6u m=1
XRS1 vop cms vss rppd w=0.5u l=194u m=1 b=0
XRS2 von cms vss rppd w=0.5u l=194u m=1 b=0
XCS1 vop cms cap_cmim w=8.11u l=8.11u m=1
XCS2 von cms cap_cmim w=8.11u l=8.11u m=1
.ends
