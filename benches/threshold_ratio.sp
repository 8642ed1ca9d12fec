* trim threshold ratio R2 (1/Rc - 1/Rth) from int2_resistors and the NRZ pair of tap_resistors
.include $ROOT/spice/loop_values.sp
.param vg=0.35
.csparam int2_r2={int2_r2} fir_rc={fir_rc} int2_rth={int2_rth}

* DRIVE
* R2, Rth and Rc each have an ammeter from one level that steps by 0.5 V.
* Every other resistor sits between two held levels of its own.
vin in 0 0.6
va2p in r2p 0
va2n in r2n 0
vathp in thp 0
vathn in thn 0
vacp in ctp 0
vacn in ctn 0
vvgp vgp 0 {vg}
vvgn vgn 0 {vg}
vzp zp 0 {vg}
vzn zn 0 {vg}
vtaps taps 0 {vg}
vnrzp nrzp 0 {vg}
vnrzn nrzn 0 {vg}

xsecond r2p r2n vgp vgn zp zn thp thn 0 int2_resistors
xtaps taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps
+ taps taps ctp ctn nrzp nrzn 0 tap_resistors

.control
op
alter vin dc=0.1
op
let design = int2_r2 * (1 / fir_rc - 1 / int2_rth)
let r2_p = 0.5 / (op1.va2p#branch - op2.va2p#branch)
let rth_p = 0.5 / (op1.vathp#branch - op2.vathp#branch)
let rc_p = 0.5 / (op1.vacp#branch - op2.vacp#branch)
let ratio_p = r2_p * (1 / rc_p - 1 / rth_p)
let error_p = 100 * (ratio_p / design - 1)
echo "threshold_ratio_p = $&ratio_p"
echo "threshold_error_p_pct = $&error_p"
let r2_n = 0.5 / (op1.va2n#branch - op2.va2n#branch)
let rth_n = 0.5 / (op1.vathn#branch - op2.vathn#branch)
let rc_n = 0.5 / (op1.vacn#branch - op2.vacn#branch)
let ratio_n = r2_n * (1 / rc_n - 1 / rth_n)
let error_n = 100 * (ratio_n / design - 1)
echo "threshold_ratio_n = $&ratio_n"
echo "threshold_error_n_pct = $&error_n"
if abs(error_p) > abs(error_n)
  let worst = error_p
else
  let worst = error_n
end
echo "threshold_ratio_design = $&design"
echo "threshold_error_pct = $&worst"
.endc
.end
