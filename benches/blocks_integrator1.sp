Integrator 1 with its DAC taps and integrator 2 as load, OTA1 gain and input noise
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/integrator1.sp
.include @ROOT@/spice/integrator2.sp
.include @ROOT@/spice/fir_dac.sp
.include @ROOT@/benches/blocks_common.sp

* INPUT
* The source resistors are noiseless because the noise figure is integrator 1's
* alone.
vdiff diff 0 dc 0 ac 1
binp inp_s 0 v=@INPUT_CM@ + v(diff) / 2
binn inn_s 0 v=@INPUT_CM@ - v(diff) / 2
rinp inp_s inp 100 noisy=0
rinn inn_s inn 100 noisy=0

* DUT AT CODE 16, RESET OFF
xint1 vdd 0 inp inn vg1p vg1n o1p o1n lo lo lo lo hi lo ib1 vcm integrator1

* DAC IN THE BALANCED PATTERN
* Four taps each way, so no net current enters either virtual ground. The NRZ
* tap ends in integrator 2's held virtual grounds.
xdac vdd 0 hi hi hi hi lo lo lo lo lo lo lo lo hi hi hi hi vrefp vrefn vg1p vg1n vg2p vg2n fir_dac

* NEXT STAGE
* Integrator 2 with its virtual grounds held at the level that OTA2 gives
* them, so R2 loads integrator 1 as in the loop.
xint2 vdd 0 o1p o1n vg2p vg2n o2p o2n lo lo lo lo hi lo ib2 vcm vrefp vrefn lo vdd 0 integrator2
vvg2p vg2p 0 @VG2@
vvg2n vg2n 0 @VG2@

* WIRE LOADS OF THE MODULATOR
@WIRES@

* RPPD NOISE CHECK
* R1's own instance, once open for .noise and once into an ammeter that gives
* its value
vrchk rchk_a 0 dc 0.1 ac 1
@RCHECK_OPEN@
rchk_load rchk_b 0 1e12 noisy=0
@RCHECK_SHORT@
vrchk_dc rchk_c 0 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* BALANCE
* OTA1 has no DC feedback, so any offset of its own would drive it to a
* rail. The input that nulls its output is found in three ever finer sweeps.
dc vdiff -50m 50m 1m
let out1 = v(o1p) - v(o1n)
meas dc cross1 when out1=0 rise=1
let from2 = cross1 - 1m
let to2 = cross1 + 1m
dc vdiff $&from2 $&to2 10u
let out1 = v(o1p) - v(o1n)
meas dc cross2 when out1=0 rise=1
let from3 = cross2 - 10u
let to3 = cross2 + 10u
dc vdiff $&from3 $&to3 0.1u
let out1 = v(o1p) - v(o1n)
meas dc balance_v when out1=0 rise=1
echo "balance_v = $&balance_v"
alter vdiff dc = $&balance_v
let range_from = balance_v - @RANGE_SPAN@
let range_to = balance_v + @RANGE_SPAN@
set range_from_text = "$&range_from"
set range_to_text = "$&range_to"

* LEVELS
op
let temp_c = @rprobe[temp]
let vg1_cm = (v(vg1p) + v(vg1n)) / 2
let o1_cm = (v(o1p) + v(o1n)) / 2
let o1_diff = v(o1p) - v(o1n)
let r_check = 0.1 / i(vrchk_dc)
echo "temp_c = $&temp_c"
echo "vg1_cm_v = $&vg1_cm"
echo "o1_cm_v = $&o1_cm"
echo "o1_diff_v = $&o1_diff"
echo "r_check_ohm = $&r_check"
set temp_text = "$&temp_c"
set r_text = "$&r_check"

* RPPD NOISE
noise v(rchk_b) vrchk lin 2 10k 20k
setplot previous
let ratio = onoise_spectrum[0] / sqrt(4 * 1.380649e-23 * (273.15 + $temp_text) * $r_text)
echo "rppd_noise_ratio = $&ratio"

* OPEN-LOOP GAIN
ac dec 20 1 1g
let vx = v(vg1p) - v(vg1n)
let ota_re = real((v(o1p) - v(o1n)) / vx)
let ota_im = imag((v(o1p) - v(o1n)) / vx)
wrdata ota1_ac.txt ota_re ota_im

* INPUT NOISE
noise v(o1p, o1n) vdiff dec 10 10 1meg
setplot previous
let density = inoise_spectrum^2
wrdata noise1.txt density

* OUTPUT RANGE
* A fine sweep through the balance carries OTA1 into both of its limits.
dc vdiff $range_from_text $range_to_text @RANGE_STEP@
let out1 = v(o1p) - v(o1n)
wrdata range1.txt out1
.endc
.end
