* int2_resistors alone: R2, Rz, Rpd and Rth pairs into held virtual grounds
.include $ROOT/spice/loop_values.sp
.param vg=0.35
.csparam int2_r2={int2_r2} int2_rz={int2_rz} int2_rpd={int2_rpd} int2_rth={int2_rth}

* DRIVE
* R2, Rz and Rth each have an ammeter from a level of their own. Rpd is read
* from the virtual ground sources with every node raised together, so that no
* other resistor carries current.
vin in 0 0.35
vz z 0 0.35
vth th 0 0.35
vap in inp 0
van in inn 0
vazp z zp 0
vazn z zn 0
vathp th thp 0
vathn th thn 0
vvgp vgp 0 {vg}
vvgn vgn 0 {vg}
xdut inp inn vgp vgn zp zn thp thn 0 int2_resistors

.control
op
alter vin dc=0.85
alter vth dc=0.85
alter vz dc=0.45
op
alter vin dc=0.6
alter vth dc=0.6
alter vz dc=0.6
alter vvgp dc=0.6
alter vvgn dc=0.6
op

* SEGMENT VALUES
let r2p = 0.5 / (op2.vap#branch - op1.vap#branch)
let r2n = 0.5 / (op2.van#branch - op1.van#branch)
let rzp = 0.1 / (op2.vazp#branch - op1.vazp#branch)
let rzn = 0.1 / (op2.vazn#branch - op1.vazn#branch)
let rthp = 0.5 / (op2.vathp#branch - op1.vathp#branch)
let rthn = 0.5 / (op2.vathn#branch - op1.vathn#branch)
let rpdp = -0.25 / (op3.vvgp#branch - op1.vvgp#branch)
let rpdn = -0.25 / (op3.vvgn#branch - op1.vvgn#branch)

* PAIRS AND VALUES
let r2_pair = 100 * (r2p / r2n - 1)
let rz_pair = 100 * (rzp / rzn - 1)
let rpd_pair = 100 * (rpdp / rpdn - 1)
let rth_pair = 100 * (rthp / rthn - 1)
let r2_error = 100 * ((r2p + r2n) / 2 / int2_r2 - 1)
let rz_error = 100 * ((rzp + rzn) / 2 / int2_rz - 1)
let rpd_error = 100 * ((rpdp + rpdn) / 2 / int2_rpd - 1)
let rth_error = 100 * ((rthp + rthn) / 2 / int2_rth - 1)
let pair_worst = r2_pair
if abs(rz_pair) > abs(pair_worst)
  let pair_worst = rz_pair
end
if abs(rpd_pair) > abs(pair_worst)
  let pair_worst = rpd_pair
end
if abs(rth_pair) > abs(pair_worst)
  let pair_worst = rth_pair
end
let error_worst = r2_error
if abs(rz_error) > abs(error_worst)
  let error_worst = rz_error
end
if abs(rpd_error) > abs(error_worst)
  let error_worst = rpd_error
end
if abs(rth_error) > abs(error_worst)
  let error_worst = rth_error
end
let r2p_kohm = r2p / 1e3
let r2n_kohm = r2n / 1e3
let rzp_kohm = rzp / 1e3
let rzn_kohm = rzn / 1e3
let rpdp_kohm = rpdp / 1e3
let rpdn_kohm = rpdn / 1e3
let rthp_kohm = rthp / 1e3
let rthn_kohm = rthn / 1e3
echo "r2p_kohm = $&r2p_kohm"
echo "r2n_kohm = $&r2n_kohm"
echo "rzp_kohm = $&rzp_kohm"
echo "rzn_kohm = $&rzn_kohm"
echo "rpdp_kohm = $&rpdp_kohm"
echo "rpdn_kohm = $&rpdn_kohm"
echo "rthp_kohm = $&rthp_kohm"
echo "rthn_kohm = $&rthn_kohm"
echo "r2_pair_pct = $&r2_pair"
echo "rz_pair_pct = $&rz_pair"
echo "rpd_pair_pct = $&rpd_pair"
echo "rth_pair_pct = $&rth_pair"
echo "r2_error_pct = $&r2_error"
echo "rz_error_pct = $&rz_error"
echo "rpd_error_pct = $&rpd_error"
echo "rth_error_pct = $&rth_error"
echo "pair_worst_pct = $&pair_worst"
echo "error_worst_pct = $&error_worst"
.endc
.end
