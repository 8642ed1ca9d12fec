Integrator 2 with its NRZ tap and the comparator as load, OTA2 gain and input noise
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/integrator2.sp
.include @ROOT@/spice/fir_dac.sp
.include @ROOT@/benches/blocks_common.sp

* INTEGRATOR 1 OUTPUT
* A differential level about vcm, the common mode that OTA1 holds, through
* 100 ohm for the closed-loop output of OTA1. The resistors are noiseless so
* that the noise figure holds integrator 2 alone.
vdiff diff 0 dc 0 ac 1
bo1p o1p_s 0 v=v(vcm) + v(diff) / 2
bo1n o1n_s 0 v=v(vcm) - v(diff) / 2
ro1p o1p_s o1p 100 noisy=0
ro1n o1n_s o1n 100 noisy=0

* DUT AT CODE 16, RESET AND THRESHOLD PAIR OFF
xint2 vdd 0 o1p o1n vg2p vg2n o2p o2n lo lo lo lo hi lo ib2 vcm vrefp vrefn lo vdd 0 integrator2

* DAC WITH Q0 HIGH
* The FIR taps are balanced four each way and end in the input's common mode.
xdac vdd 0 hi hi hi hi lo lo lo lo lo lo lo lo hi hi hi hi vrefp vrefn firp firn vg2p vg2n fir_dac
vfirp firp 0 @INPUT_CM@
vfirn firn 0 @INPUT_CM@

* COMPARATOR AS LOAD, CLOCK LOW
xcmp vdd 0 lo o2p o2n cmpp cmpn strongarm

* WIRE LOADS OF THE MODULATOR
@WIRES@

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* BALANCE
* With Q0 held the NRZ tap drives a steady differential current that only
* integrator 1's output can cancel. Without it OTA2 sits at a rail, so the
* crossing is found in three ever finer sweeps.
dc vdiff 0 1 10m
let out2 = v(o2p) - v(o2n)
meas dc cross1 when out2=0 rise=1
let from2 = cross1 - 10m
let to2 = cross1 + 10m
dc vdiff $&from2 $&to2 0.1m
let out2 = v(o2p) - v(o2n)
meas dc cross2 when out2=0 rise=1
let from3 = cross2 - 0.1m
let to3 = cross2 + 0.1m
dc vdiff $&from3 $&to3 1u
let out2 = v(o2p) - v(o2n)
meas dc balance_v when out2=0 rise=1
echo "balance_v = $&balance_v"
alter vdiff dc = $&balance_v
let range_from = balance_v - @RANGE_SPAN@
let range_to = balance_v + @RANGE_SPAN@
set range_from_text = "$&range_from"
set range_to_text = "$&range_to"

* LEVELS
op
let temp_c = @rprobe[temp]
echo "temp_c = $&temp_c"
let vg2_cm = (v(vg2p) + v(vg2n)) / 2
let o2_cm = (v(o2p) + v(o2n)) / 2
let o2_diff = v(o2p) - v(o2n)
let o1_cm = (v(o1p) + v(o1n)) / 2
echo "vg2_cm_v = $&vg2_cm"
echo "o2_cm_v = $&o2_cm"
echo "o2_diff_v = $&o2_diff"
echo "o1_cm_v = $&o1_cm"

* OPEN-LOOP GAIN
ac dec 20 1 1g
let vx = v(vg2p) - v(vg2n)
let ota_re = real((v(o2p) - v(o2n)) / vx)
let ota_im = imag((v(o2p) - v(o2n)) / vx)
wrdata ota2_ac.txt ota_re ota_im

* INPUT NOISE
noise v(o2p, o2n) vdiff dec 10 10 1meg
setplot previous
let density = inoise_spectrum^2
wrdata noise2.txt density

* OUTPUT RANGE
* A fine sweep through the balance carries OTA2 into both of its limits.
dc vdiff $range_from_text $range_to_text @RANGE_STEP@
let out2 = v(o2p) - v(o2n)
wrdata range2.txt out2
.endc
.end
