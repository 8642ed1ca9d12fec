* three fingers of one pair device, a shorted dummy, two units of one MIM, a resistor
* and wiring with a capacitor-only node (body) and a small coupling (g to a)
.subckt cell vdd vss a b g
X0 a g b vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X1 b g a vdd sg13_lv_pmos ad=3p pd=8u as=5p ps=10u w=2u l=1u pre_layout=0
X2 a g b vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X3 vdd vdd vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X4 a b cap_cmim l=6u w=6u
X5 a b cap_cmim l=6u w=6u
X6 vss vss cap_cmim l=6u w=6u
X7 a b vss rppd l=10u w=0.5u
X9 vss vss vss rppd l=10u w=0.5u
X8 b g a vdd sg13_lv_pmos ad=4p pd=4u as=1p ps=4u w=3u l=0.5u pre_layout=0
C0 a b 1.5f
C1 g vss 200f
C2 a body 2f
C3 body b 2f
C4 a vss 50f
C5 g a 0.5f
C6 b vss 30f
.ends
