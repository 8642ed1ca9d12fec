* tap_resistors alone: conductance of every tap and of the NRZ pair between the reference levels
.include $ROOT/spice/loop_values.sp
.param vg=0.35
.csparam fir_rtap={fir_rtap}

* REFERENCE LEVEL INTO EVERY TAP
* Each tap input has an ammeter of its own from one ideal level, which steps
* from VREFP to VREFN between two operating points.
vref ref 0 0.9
vap0 ref tapp0 0
vap1 ref tapp1 0
vap2 ref tapp2 0
vap3 ref tapp3 0
vap4 ref tapp4 0
vap5 ref tapp5 0
vap6 ref tapp6 0
vap7 ref tapp7 0
van0 ref tapn0 0
van1 ref tapn1 0
van2 ref tapn2 0
van3 ref tapn3 0
van4 ref tapn4 0
van5 ref tapn5 0
van6 ref tapn6 0
van7 ref tapn7 0
vacp ref nrz_tapp 0
vacn ref nrz_tapn 0

* VIRTUAL GROUNDS
voutp outp 0 {vg}
voutn outn 0 {vg}
vnrzp nrzp 0 {vg}
vnrzn nrzn 0 {vg}

xdut tapp0 tapp1 tapp2 tapp3 tapp4 tapp5 tapp6 tapp7 tapn0 tapn1 tapn2 tapn3 tapn4 tapn5 tapn6 tapn7
+ outp outn nrz_tapp nrz_tapn nrzp nrzn 0 tap_resistors

.control
op
alter vref dc=0.1
op

* conductance of each tap in uS, op1 at VREFP and op2 at VREFN
let taps = vector(16)
let taps[0] = (op1.vap0#branch - op2.vap0#branch) / 0.8 * 1e6
let taps[1] = (op1.vap1#branch - op2.vap1#branch) / 0.8 * 1e6
let taps[2] = (op1.vap2#branch - op2.vap2#branch) / 0.8 * 1e6
let taps[3] = (op1.vap3#branch - op2.vap3#branch) / 0.8 * 1e6
let taps[4] = (op1.vap4#branch - op2.vap4#branch) / 0.8 * 1e6
let taps[5] = (op1.vap5#branch - op2.vap5#branch) / 0.8 * 1e6
let taps[6] = (op1.vap6#branch - op2.vap6#branch) / 0.8 * 1e6
let taps[7] = (op1.vap7#branch - op2.vap7#branch) / 0.8 * 1e6
let taps[8] = (op1.van0#branch - op2.van0#branch) / 0.8 * 1e6
let taps[9] = (op1.van1#branch - op2.van1#branch) / 0.8 * 1e6
let taps[10] = (op1.van2#branch - op2.van2#branch) / 0.8 * 1e6
let taps[11] = (op1.van3#branch - op2.van3#branch) / 0.8 * 1e6
let taps[12] = (op1.van4#branch - op2.van4#branch) / 0.8 * 1e6
let taps[13] = (op1.van5#branch - op2.van5#branch) / 0.8 * 1e6
let taps[14] = (op1.van6#branch - op2.van6#branch) / 0.8 * 1e6
let taps[15] = (op1.van7#branch - op2.van7#branch) / 0.8 * 1e6
let rcp = 0.8 / (op1.vacp#branch - op2.vacp#branch) / 1e3
let rcn = 0.8 / (op1.vacn#branch - op2.vacn#branch) / 1e3

let mean_tap = mean(taps)
let spread = 100 * (taps / mean_tap - 1)
let worst = vecmax(abs(spread))
let tap_kohm = 1e3 / mean_tap
let tap_error = 100 * (tap_kohm * 1e3 / fir_rtap - 1)
let rc_pair = 100 * (rcp / rcn - 1)
echo "tap_kohm = $&tap_kohm"
echo "tap_error_pct = $&tap_error"
let low = vecmin(spread)
let high = vecmax(spread)
echo "tap_low_pct = $&low"
echo "tap_high_pct = $&high"
echo "tap_worst_pct = $&worst"
echo "rc_p_kohm = $&rcp"
echo "rc_n_kohm = $&rcn"
echo "rc_pair_pct = $&rc_pair"
.endc
.end
