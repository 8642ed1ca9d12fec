* fir_dac tap currents driven by the shift register, and the trim threshold pair
.param period=39.0625n edge=100p tfirst=10n vg=0.35
.include $ROOT/spice/shift_register.sp
.include $ROOT/spice/fir_dac.sp
.include $ROOT/spice/integrator2.sp
.csparam fir_rtap={fir_rtap} fir_rc={fir_rc} int2_rth={int2_rth}

* SUPPLIES AND REFERENCES
vsupply vdd 0 {vdd}
vground vss 0 0
vrefp_src refp_in 0 0.9
vrefn_src refn_in 0 0.1
rrefp refp_in vrefp 10
rrefn refn_in vrefn 10
xcrefp vrefp 0 cap_cmim w=70u l=70u m=14
xcrefn vrefn 0 cap_cmim w=70u l=70u m=14

* CLOCK, RESET AND DATA THROUGH KIT CELLS
vclk clk_src 0 pulse(0 {vdd} {tfirst} {edge} {edge} {period/2-edge} {period})
rclk clk_src clk_in 50
xclkbuf clk clk_in vdd vss sg13g2_buf_4
vreset reset_src 0 pwl(0 0 5n 0 {5n+edge} {vdd})
rreset reset_src reset_in 50
xresetbuf rst_n reset_in vdd vss sg13g2_buf_1

* Register mode for 12 periods with one 1 shifted in, then forced patterns.
vdata data_src 0 pwl(0 0 {tfirst+0.7*period} 0 {tfirst+0.7*period+edge} {vdd} {tfirst+1.7*period} {vdd} {tfirst+1.7*period+edge} 0)
rdata data_src data_in 50
xdatabuf d data_in vdd vss sg13g2_buf_1
vhold hold_src 0 pwl(0 0 {tfirst+12*period} 0 {tfirst+12*period+edge} {vdd})
rhold hold_src hold_in 50
xholdbuf hold hold_in vdd vss sg13g2_buf_1

* force patterns: 11111111, 11111000, 11110000 for three periods each
.param t1={tfirst+15.25*period} t2={tfirst+18.25*period}
vforce_hi force_hi_src 0 {vdd}
vforce_mid force_mid_src 0 pwl(0 {vdd} {t2} {vdd} {t2+edge} 0)
vforce_lo force_lo_src 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0)
rforce_hi force_hi_src force_hi_in 50
rforce_mid force_mid_src force_mid_in 50
rforce_lo force_lo_src force_lo_in 50
xforce_hi force_hi force_hi_in vdd vss sg13g2_buf_1
xforce_mid force_mid force_mid_in vdd vss sg13g2_buf_1
xforce_lo force_lo force_lo_in vdd vss sg13g2_buf_1

xreg vdd vss clk d rst_n hold force_hi force_hi force_hi force_hi force_mid force_lo force_lo force_lo
+ q0 q1 q2 q3 q4 q5 q6 q7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 shift_register
xdac vdd vss q0 q1 q2 q3 q4 q5 q6 q7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 vrefp vrefn sump sumn nrzp nrzn fir_dac

* VIRTUAL GROUNDS HELD NEAR VG1 AND VG2
vsump sump 0 {vg}
vsumn sumn 0 {vg}
vnrzp nrzp 0 {vg}
vnrzn nrzn 0 {vg}

* THRESHOLD PAIR OF INTEGRATOR 2
* Its virtual grounds and inputs are held at the same level, so only Rth
* moves their currents. It sits in reset, and trim_th rises at 300 ns.
vth_src th_src 0 pwl(0 0 300n 0 {300n+edge} {vdd})
rth_src th_src th_in 50
xthbuf trim_th th_in vdd vss sg13g2_buf_1
vg2p vg2p 0 {vg}
vg2n vg2n 0 {vg}
vi2p i2p 0 {vg}
vi2n i2n 0 {vg}
iib2 vdd ib2 10u
vcm2 vcm2 0 0.45
xint2 vdd vss i2p i2n vg2p vg2n o2p o2n vss vss vss vss vdd vdd ib2 vcm2 vrefp vrefn trim_th q0 qb0
+ integrator2

.control
save v(vdd) v(clk) v(q0) v(q1) v(q7) v(qb0) i(vsump) i(vsumn) i(vnrzp) i(vnrzn) i(vg2p) i(vg2n)
tran 0.2n 830n

* current pulled out of sump and pushed into sumn, uA, positive for a 1
let taps = (i(vsumn) - i(vsump)) / 2 * 1e6
let nrz = (i(vnrzn) - i(vnrzp)) / 2 * 1e6
let threshold = (i(vg2n) - i(vg2p)) / 2 * 1e6

* register mode: the 1 enters q0 at the falling edge in period 1 and leaves q7 eight periods later
let half = v(vdd)[0] / 2
meas tran q0_up when v(q0)=$&half rise=1
meas tran q7_up when v(q7)=$&half rise=1
meas tran q7_down when v(q7)=$&half fall=1
let q7_delay_periods = (q7_up - q0_up) / 39.0625n
let q7_width_periods = (q7_down - q7_up) / 39.0625n
echo "shift_q0_to_q7_periods = $&q7_delay_periods"
echo "shift_q7_width_periods = $&q7_width_periods"
meas tran taps_one avg taps from=85n to=95n
meas tran nrz_one avg nrz from=85n to=95n
meas tran nrz_zero avg nrz from=55n to=65n
meas tran taps_zero avg taps from=440n to=450n

* forced patterns, last period of each
meas tran taps_8 avg taps from=560n to=570n
meas tran taps_5 avg taps from=690n to=700n
meas tran taps_4 avg taps from=805n to=815n
let one_tap = taps_8 / 8
echo "tap_ua = $&one_tap"
echo "taps_all_ones_ua = $&taps_8"
echo "taps_five_three_ua = $&taps_5"
echo "taps_balanced_ua = $&taps_4"
echo "taps_single_one_ua = $&taps_one"
echo "taps_all_zeros_ua = $&taps_zero"
echo "nrz_one_ua = $&nrz_one"
echo "nrz_zero_ua = $&nrz_zero"

* threshold pair, on minus off, positive into vg2p
meas tran th_off avg threshold from=250n to=290n
meas tran th_on avg threshold from=700n to=800n
let rth_ua = th_off - th_on
echo "rth_ua = $&rth_ua"

* ERRORS AGAINST THE DESIGN VALUES
* Each side's current is half the differential one, 0.4 V over the resistor
* for the 0.8 V reference.
let tap_design = 0.4 / fir_rtap * 1e6
let nrz_design = 0.4 / fir_rc * 1e6
let rth_design = 0.4 / int2_rth * 1e6
let tap_error = 100 * (one_tap / tap_design - 1)
let balanced_error = 100 * taps_4 / one_tap
let five_three_error = 100 * ((taps_5 - taps_4) / (2 * tap_design) - 1)
let nrz_error = 100 * (nrz_one / nrz_design - 1)
let rth_error = 100 * (rth_ua / rth_design - 1)
echo "tap_error_pct = $&tap_error"
echo "balanced_of_tap_pct = $&balanced_error"
echo "five_three_error_pct = $&five_three_error"
echo "nrz_error_pct = $&nrz_error"
echo "rth_error_pct = $&rth_error"
.endc
.end
