output range: both integrators driven into overload by a full-scale input step each way
.include $ROOT/spice/integrator1.sp
.include $ROOT/spice/integrator2.sp
.include $ROOT/spice/fir_dac.sp

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
vrefp_src vrefp_s 0 0.9
rrefp vrefp_s vrefp 10
crefp vrefp 0 100p
vrefn_src vrefn_s 0 0.1
rrefn vrefn_s vrefn 10
crefn vrefn 0 100p
vhi hi 0 {vdd}

* BIAS
iref pref 0 10u
xmpref pref pref vdd vdd sg13_lv_pmos w=40u l=1u ng=8 m=1
xmpout ibias pref vdd vdd sg13_lv_pmos w=40u l=1u ng=8 m=1
xbias vdd 0 ibias hi vrefp vrefn ib1 ib2 vcm bias

* INPUT
* 0.5 V differential (full scale) positive for 2 us, then negative
vdiff diff 0 pwl(0 0 0.1u 0 0.11u 0.5 2u 0.5 2.01u -0.5 4u -0.5)
binp inp_s 0 v=0.25 + v(diff) / 2
binn inn_s 0 v=0.25 - v(diff) / 2
rinp inp_s inp 100
rinn inn_s inn 100

* BOTH INTEGRATORS AT CODE 16, RESET OFF, DAC BALANCED
* The balanced pattern leaves integrator 1 with its input alone; Q0 is held,
* so integrator 2 also sees the NRZ tap's constant current.
xint1 vdd 0 inp inn vg1p vg1n o1p o1n 0 0 0 0 hi 0 ib1 vcm integrator1
xint2 vdd 0 o1p o1n vg2p vg2n o2p o2n 0 0 0 0 hi 0 ib2 vcm vrefp vrefn 0 vdd 0 integrator2
xdac vdd 0 hi hi hi hi 0 0 0 0 0 0 0 0 hi hi hi hi vrefp vrefn vg1p vg1n vg2p vg2n fir_dac

* COMPARATOR GATES
xcgp o2p 0 cap_cmim w=3.6u l=3.6u m=1
xcgn o2n 0 cap_cmim w=3.6u l=3.6u m=1

.control
save v(o1p) v(o1n) v(o2p) v(o2n)
tran 2n 4u
let out1 = v(o1p) - v(o1n)
let out2 = v(o2p) - v(o2n)
meas tran int1_high_v avg out1 from=1.8u to=2u
meas tran int1_low_v avg out1 from=3.8u to=4u
meas tran int2_high_v avg out2 from=1.8u to=2u
meas tran int2_low_v avg out2 from=3.8u to=4u
let int1_range_v = min(abs(int1_high_v), abs(int1_low_v))
let int2_range_v = min(abs(int2_high_v), abs(int2_low_v))
print int1_high_v int1_low_v int2_high_v int2_low_v int1_range_v int2_range_v
.endc
.end
