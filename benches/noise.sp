noise: integrator 1 input-referred noise with its DAC load
.include $ROOT/spice/integrator1.sp

* SUPPLY, BIAS AND REFERENCES
Vdd vdd 0 {vdd}
Iib ibias 0 10u
Vcm vcm_src 0 0.45
Rcm vcm_src vcm 1k
Vrefp vrefp_src 0 0.9
Rrefp vrefp_src vrefp 10
Crefp vrefp 0 100p
Vrefn vrefn_src 0 0.1
Rrefn vrefn_src vrefn 10
Crefn vrefn 0 100p

* INPUT
* The noise is referred to Vinp alone, which is the differential input
* because the circuit is symmetric.
Vinp inp_src 0 dc 0.25 ac 1
Rinp inp_src inp 50
Vinn inn_src 0 0.25
Rinn inn_src inn 50

* DUT AT MID CODE, RESET OFF
X1 vdd 0 inp inn vgp vgn outp outn 0 0 0 0 vdd 0 ibias vcm integrator1

* FIR DAC IN A FIXED STATE
* Eight 512 kohm taps per side through their reference switches, four to
* each reference, so that no net current flows. Each tap is four 0.5 um
* segments in series, as tap_resistors draws it.
XSWp0 vdd 0 vdd vrefp vrefn tapp0 ref_switch
XRTp0_0 tapp0 tapp0_m1 0 rppd w=0.5u l=251.785u m=1 b=0
XRTp0_1 tapp0_m1 tapp0_m2 0 rppd w=0.5u l=251.785u m=1 b=0
XRTp0_2 tapp0_m2 tapp0_m3 0 rppd w=0.5u l=251.785u m=1 b=0
XRTp0_3 tapp0_m3 vgp 0 rppd w=0.5u l=251.785u m=1 b=0
XSWp1 vdd 0 vdd vrefp vrefn tapp1 ref_switch
XRTp1_0 tapp1 tapp1_m1 0 rppd w=0.5u l=251.785u m=1 b=0
XRTp1_1 tapp1_m1 tapp1_m2 0 rppd w=0.5u l=251.785u m=1 b=0
XRTp1_2 tapp1_m2 tapp1_m3 0 rppd w=0.5u l=251.785u m=1 b=0
XRTp1_3 tapp1_m3 vgp 0 rppd w=0.5u l=251.785u m=1 b=0
XSWp2 vdd 0 vdd vrefp vrefn tapp2 ref_switch
XRTp2_0 tapp2 tapp2_m1 0 rppd w=0.5u l=251.785u m=1 b=0
XRTp2_1 tapp2_m1 tapp2_m2 0 rppd w=0.5u l=251.785u m=1 b=0
XRTp2_2 tapp2_m2 tapp2_m3 0 rppd w=0.5u l=251.785u m=1 b=0
XRTp2_3 tapp2_m3 vgp 0 rppd w=0.5u l=251.785u m=1 b=0
XSWp3 vdd 0 vdd vrefp vrefn tapp3 ref_switch
XRTp3_0 tapp3 tapp3_m1 0 rppd w=0.5u l=251.785u m=1 b=0
XRTp3_1 tapp3_m1 tapp3_m2 0 rppd w=0.5u l=251.785u m=1 b=0
XRTp3_2 tapp3_m2 tapp3_m3 0 rppd w=0.5u l=251.785u m=1 b=0
XRTp3_3 tapp3_m3 vgp 0 rppd w=0.5u l=251.785u m=1 b=0
XSWp4 vdd 0 0 vrefp vrefn tapp4 ref_switch
XRTp4_0 tapp4 tapp4_m1 0 rppd w=0.5u l=251.785u m=1 b=0
XRTp4_1 tapp4_m1 tapp4_m2 0 rppd w=0.5u l=251.785u m=1 b=0
XRTp4_2 tapp4_m2 tapp4_m3 0 rppd w=0.5u l=251.785u m=1 b=0
XRTp4_3 tapp4_m3 vgp 0 rppd w=0.5u l=251.785u m=1 b=0
XSWp5 vdd 0 0 vrefp vrefn tapp5 ref_switch
XRTp5_0 tapp5 tapp5_m1 0 rppd w=0.5u l=251.785u m=1 b=0
XRTp5_1 tapp5_m1 tapp5_m2 0 rppd w=0.5u l=251.785u m=1 b=0
XRTp5_2 tapp5_m2 tapp5_m3 0 rppd w=0.5u l=251.785u m=1 b=0
XRTp5_3 tapp5_m3 vgp 0 rppd w=0.5u l=251.785u m=1 b=0
XSWp6 vdd 0 0 vrefp vrefn tapp6 ref_switch
XRTp6_0 tapp6 tapp6_m1 0 rppd w=0.5u l=251.785u m=1 b=0
XRTp6_1 tapp6_m1 tapp6_m2 0 rppd w=0.5u l=251.785u m=1 b=0
XRTp6_2 tapp6_m2 tapp6_m3 0 rppd w=0.5u l=251.785u m=1 b=0
XRTp6_3 tapp6_m3 vgp 0 rppd w=0.5u l=251.785u m=1 b=0
XSWp7 vdd 0 0 vrefp vrefn tapp7 ref_switch
XRTp7_0 tapp7 tapp7_m1 0 rppd w=0.5u l=251.785u m=1 b=0
XRTp7_1 tapp7_m1 tapp7_m2 0 rppd w=0.5u l=251.785u m=1 b=0
XRTp7_2 tapp7_m2 tapp7_m3 0 rppd w=0.5u l=251.785u m=1 b=0
XRTp7_3 tapp7_m3 vgp 0 rppd w=0.5u l=251.785u m=1 b=0
XSWn0 vdd 0 vdd vrefp vrefn tapn0 ref_switch
XRTn0_0 tapn0 tapn0_m1 0 rppd w=0.5u l=251.785u m=1 b=0
XRTn0_1 tapn0_m1 tapn0_m2 0 rppd w=0.5u l=251.785u m=1 b=0
XRTn0_2 tapn0_m2 tapn0_m3 0 rppd w=0.5u l=251.785u m=1 b=0
XRTn0_3 tapn0_m3 vgn 0 rppd w=0.5u l=251.785u m=1 b=0
XSWn1 vdd 0 vdd vrefp vrefn tapn1 ref_switch
XRTn1_0 tapn1 tapn1_m1 0 rppd w=0.5u l=251.785u m=1 b=0
XRTn1_1 tapn1_m1 tapn1_m2 0 rppd w=0.5u l=251.785u m=1 b=0
XRTn1_2 tapn1_m2 tapn1_m3 0 rppd w=0.5u l=251.785u m=1 b=0
XRTn1_3 tapn1_m3 vgn 0 rppd w=0.5u l=251.785u m=1 b=0
XSWn2 vdd 0 vdd vrefp vrefn tapn2 ref_switch
XRTn2_0 tapn2 tapn2_m1 0 rppd w=0.5u l=251.785u m=1 b=0
XRTn2_1 tapn2_m1 tapn2_m2 0 rppd w=0.5u l=251.785u m=1 b=0
XRTn2_2 tapn2_m2 tapn2_m3 0 rppd w=0.5u l=251.785u m=1 b=0
XRTn2_3 tapn2_m3 vgn 0 rppd w=0.5u l=251.785u m=1 b=0
XSWn3 vdd 0 vdd vrefp vrefn tapn3 ref_switch
XRTn3_0 tapn3 tapn3_m1 0 rppd w=0.5u l=251.785u m=1 b=0
XRTn3_1 tapn3_m1 tapn3_m2 0 rppd w=0.5u l=251.785u m=1 b=0
XRTn3_2 tapn3_m2 tapn3_m3 0 rppd w=0.5u l=251.785u m=1 b=0
XRTn3_3 tapn3_m3 vgn 0 rppd w=0.5u l=251.785u m=1 b=0
XSWn4 vdd 0 0 vrefp vrefn tapn4 ref_switch
XRTn4_0 tapn4 tapn4_m1 0 rppd w=0.5u l=251.785u m=1 b=0
XRTn4_1 tapn4_m1 tapn4_m2 0 rppd w=0.5u l=251.785u m=1 b=0
XRTn4_2 tapn4_m2 tapn4_m3 0 rppd w=0.5u l=251.785u m=1 b=0
XRTn4_3 tapn4_m3 vgn 0 rppd w=0.5u l=251.785u m=1 b=0
XSWn5 vdd 0 0 vrefp vrefn tapn5 ref_switch
XRTn5_0 tapn5 tapn5_m1 0 rppd w=0.5u l=251.785u m=1 b=0
XRTn5_1 tapn5_m1 tapn5_m2 0 rppd w=0.5u l=251.785u m=1 b=0
XRTn5_2 tapn5_m2 tapn5_m3 0 rppd w=0.5u l=251.785u m=1 b=0
XRTn5_3 tapn5_m3 vgn 0 rppd w=0.5u l=251.785u m=1 b=0
XSWn6 vdd 0 0 vrefp vrefn tapn6 ref_switch
XRTn6_0 tapn6 tapn6_m1 0 rppd w=0.5u l=251.785u m=1 b=0
XRTn6_1 tapn6_m1 tapn6_m2 0 rppd w=0.5u l=251.785u m=1 b=0
XRTn6_2 tapn6_m2 tapn6_m3 0 rppd w=0.5u l=251.785u m=1 b=0
XRTn6_3 tapn6_m3 vgn 0 rppd w=0.5u l=251.785u m=1 b=0
XSWn7 vdd 0 0 vrefp vrefn tapn7 ref_switch
XRTn7_0 tapn7 tapn7_m1 0 rppd w=0.5u l=251.785u m=1 b=0
XRTn7_1 tapn7_m1 tapn7_m2 0 rppd w=0.5u l=251.785u m=1 b=0
XRTn7_2 tapn7_m2 tapn7_m3 0 rppd w=0.5u l=251.785u m=1 b=0
XRTn7_3 tapn7_m3 vgn 0 rppd w=0.5u l=251.785u m=1 b=0

* NEXT STAGE
* R2 as int2_resistors draws it, three 0.5 um segments in parallel a side
Vvg2 vg2 0 0.35
XR2P0 outp vg2 0 rppd w=0.5u l=261.965u m=1 b=0
XR2P1 outp vg2 0 rppd w=0.5u l=261.965u m=1 b=0
XR2P2 outp vg2 0 rppd w=0.5u l=261.965u m=1 b=0
XR2N0 outn vg2 0 rppd w=0.5u l=261.965u m=1 b=0
XR2N1 outn vg2 0 rppd w=0.5u l=261.965u m=1 b=0
XR2N2 outn vg2 0 rppd w=0.5u l=261.965u m=1 b=0
XCTP outp 0 cap_cmim w=3.6u l=3.6u m=1
XCTN outn 0 cap_cmim w=3.6u l=3.6u m=1

* RPPD NOISE CHECK
* A lone 40 kohm rppd must show 4kTR in .noise before the figure is trusted.
Vrchk rchk_a 0 dc 0.1 ac 1
XRCHK rchk_a rchk_b 0 rppd w=1u l=154.5u m=1 b=0
Rchk rchk_b 0 1e12
XRDC rchk_a rdc_b 0 rppd w=1u l=154.5u m=1 b=0
Vrdc rdc_b 0 0

.control
* ngspice has no periodic noise analysis and its devices are silent in
* transient, so this is an estimate from .noise with the switches held.
op
let r_check = 0.1 / i(vrdc)
let kelvin = 273.15 + @rchk[temp]
noise v(rchk_b) Vrchk lin 2 10k 20k
setplot noise1
let rppd_density = onoise_spectrum[0]
setplot op1
let rppd_noise_ratio = noise1.rppd_density / sqrt(4 * 1.380649e-23 * kelvin * r_check)
echo "rppd_noise_ratio = $&rppd_noise_ratio"

* 100 Hz, 10 kHz and 100 kHz fall on points 0, 40 and 60
noise v(outp, outn) Vinp dec 20 100 100k
setplot noise3
let density = inoise_spectrum
let low_end = density[0]
let white = density[40]
let high_end = density[60]
let grid_error = abs(frequency[40] / 10k - 1) + abs(frequency[60] / 100k - 1)
if grid_error > 1e-6
  echo "noise grid is off"
  quit 1
end
let flicker = (low_end^2 - high_end^2) / (1 / 100 - 1 / 100k)
let floor = high_end^2 - flicker / 100k
let corner_hz = flicker / floor
let white_nv = 1e9 * white
let floor_nv = 1e9 * sqrt(floor)
echo "white_nv_rthz = $&white_nv"
echo "floor_nv_rthz = $&floor_nv"
echo "flicker_corner_hz = $&corner_hz"
setplot noise4
let input_uv = 1e6 * inoise_total
echo "input_uv = $&input_uv"
.endc
.end
