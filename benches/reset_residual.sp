reset residual: integrator 1 after a held trim ramp and a reset of the engine's length
.include $ROOT/spice/integrator1.sp
.include $ROOT/spice/integrator2.sp
.include $ROOT/spice/fir_dac.sp
.include $ROOT/benches/fixture_sources.sp
.include $ROOT/build/trim/engine_timing.sp
.param tfirst=5n
.param hold_clocks=6                  ; settle, compare and decide of one trial
.param t_release={tfirst+4*period}
.param t_ramp={t_release+period}
.param t_hold={t_ramp+ramp_clocks*period}
.param t_reset={t_hold+hold_clocks*period}
.param t_free={t_reset+reset_clocks*period}
.csparam period={period} t_reset={t_reset} t_free={t_free}

* CLOCK STOPPED, ENABLE HIGH
* The taps below are driven directly, so nothing here is clocked.
.param clock_on=0 clock_delay=0 enable_from=1 enable_at={period}

* BIAS BLOCK
xbias vdd 0 ibias en vrefp vrefn ib_ota1 ib_ota2 vcm bias

* INPUT AT ZERO DIFFERENTIAL
vinp inp_s 0 0.25
vinn inn_s 0 0.25

* CODE 16 AND CONTROLS THROUGH KIT CELLS
xbb0 b0 lo vdd 0 sg13g2_buf_1
xbb1 b1 lo vdd 0 sg13g2_buf_1
xbb2 b2 lo vdd 0 sg13g2_buf_1
xbb3 b3 lo vdd 0 sg13g2_buf_1
xbb4 b4 hi vdd 0 sg13g2_buf_1
vrst1 rst1_s 0 pwl(0 {vdd} {t_release} {vdd} {t_release+edge} 0 {t_reset} 0 {t_reset+edge} {vdd}
+ {t_free} {vdd} {t_free+edge} 0)
rrst1 rst1_s rst1_r 1k
xbrst1 rst1 rst1_r vdd 0 sg13g2_buf_2
xbrst2 rst2 hi vdd 0 sg13g2_buf_2
xbth trim_th lo vdd 0 sg13g2_buf_1

* TAPS
* Taps 1 to 7 hold the balanced pattern, and tap 0 flips for the ramp, giving 5:3.
vtap0 tap0_s 0 pwl(0 {vdd} {t_ramp} {vdd} {t_ramp+edge} 0 {t_hold} 0 {t_hold+edge} {vdd})
rtap0 tap0_s tap0 1k
xq0 q0 tap0 vdd 0 sg13g2_buf_1
xqb0 qb0 tap0 vdd 0 sg13g2_inv_1
xq1 q1 lo vdd 0 sg13g2_buf_1
xqb1 qb1 lo vdd 0 sg13g2_inv_1
xq2 q2 hi vdd 0 sg13g2_buf_1
xqb2 qb2 hi vdd 0 sg13g2_inv_1
xq3 q3 lo vdd 0 sg13g2_buf_1
xqb3 qb3 lo vdd 0 sg13g2_inv_1
xq4 q4 hi vdd 0 sg13g2_buf_1
xqb4 qb4 hi vdd 0 sg13g2_inv_1
xq5 q5 lo vdd 0 sg13g2_buf_1
xqb5 qb5 lo vdd 0 sg13g2_inv_1
xq6 q6 hi vdd 0 sg13g2_buf_1
xqb6 qb6 hi vdd 0 sg13g2_inv_1
xq7 q7 lo vdd 0 sg13g2_buf_1
xqb7 qb7 lo vdd 0 sg13g2_inv_1

* INTEGRATORS AND FIR DAC
* Integrator 2 is its next stage, held in reset as during a trial's ramp.
xint1 vdd 0 inp inn vg1p vg1n o1p o1n b0 b1 b2 b3 b4 rst1 ib_ota1 vcm integrator1
xint2 vdd 0 o1p o1n vg2p vg2n o2p o2n b0 b1 b2 b3 b4 rst2 ib_ota2 vcm vrefp vrefn trim_th q0 qb0
+ integrator2
xdac vdd 0 q0 q1 q2 q3 q4 q5 q6 q7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 vrefp vrefn vg1p vg1n vg2p vg2n fir_dac

.control
save v(o1p) v(o1n) v(xint1.xota.x1) v(xint1.xota.x2)
let t_end = t_free + 1.5 * period
tran 0.5n $&t_end
let held = v(o1p) - v(o1n)
let inner = v(xint1.xota.x1) - v(xint1.xota.x2)
let t_before = t_reset - 1n
let t_check = t_free + period - 1n
meas tran held_v find held at=$&t_before
meas tran residual find held at=$&t_check
meas tran inner_residual find inner at=$&t_check
let residual_mv = 1000 * residual
let inner_mv = 1000 * inner_residual
echo "held_v = $&held_v"
echo "residual_mv = $&residual_mv"
echo "miller_node_residual_mv = $&inner_mv"
.endc
.end
