.subckt ota1 vdd vss vip vin vop von ibias vcmref rst
X1 x1 vip tail tail sg13_lv_pmos w=9.38u l=1u
X2 tail vip x1 tail sg13_lv_pmos w=9.38u l=1u
X3 x2 vin tail tail sg13_lv_pmos w=9.38u l=1u
X4 tail vin x2 tail sg13_lv_pmos w=9.38u l=1u
X5 vdd ibias vop vdd sg13_lv_pmos w=8u l=1u
X6 von ibias vdd vdd sg13_lv_pmos w=8u l=1u
X7 vop x1 vss vss sg13_lv_nmos w=6u l=0.18u
X8 vss x2 von vss sg13_lv_nmos w=6u l=0.18u
X9 z1 vop cap_cmim w=31.6u l=31.6u
X10 z2 von cap_cmim w=31.6u l=31.6u
X11 vop cms vss rppd l=0.194m w=0.5u
X12 cms von vss rppd l=0.194m w=0.5u
C1 vop 0 1.5f
C2 von 0 1.5f
.ends
