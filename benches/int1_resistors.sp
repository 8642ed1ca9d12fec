* int1_resistors alone: the R1 pair between two input levels into held virtual grounds
.include $ROOT/spice/loop_values.sp
.param vg=0.35
.csparam int1_r1={int1_r1}

vin in 0 0.5
vap in inp 0
van in inn 0
vr1p r1p 0 {vg}
vr1n r1n 0 {vg}
xdut inp inn r1p r1n 0 int1_resistors

.control
op
alter vin dc=0.0
op
let r1p_kohm = 0.5 / (op1.vap#branch - op2.vap#branch) / 1e3
let r1n_kohm = 0.5 / (op1.van#branch - op2.van#branch) / 1e3
let r1_pair = 100 * (r1p_kohm / r1n_kohm - 1)
let r1_error = 100 * ((r1p_kohm + r1n_kohm) / 2 * 1e3 / int1_r1 - 1)
echo "r1p_kohm = $&r1p_kohm"
echo "r1n_kohm = $&r1n_kohm"
echo "r1_pair_pct = $&r1_pair"
echo "r1_error_pct = $&r1_error"
.endc
.end
