ota1 loop: drawn OTA1 in integrator 1 at code 31, bank and resistors from the schematic
.include $ROOT/build/xschem/cap_bank1.spice
.include $ROOT/build/xschem/dummy_switch.spice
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

* INPUT AT ITS COMMON MODE
Vinp inp_src 0 0.25
Rinp inp_src inp 50
Vinn inn_src 0 0.25
Rinn inn_src inn 50

* DUT, BANK AT CODE 31, RESET OFF
X1 vdd 0 inp inn vgp vgn outp outn vdd vdd vdd vdd vdd 0 ibias vcm integrator1

* FIR DAC SUMMING LOAD
* Four 512 kohm taps to each reference per side in the balanced pattern,
* merged into one 128 kohm rppd per reference. The tap switches add only
* their small Ron in series at AC.
XRDPP vgp vrefp 0 rppd w=1u l=495.0u m=1 b=0
XRDPN vgp vrefn 0 rppd w=1u l=495.0u m=1 b=0
XRDNP vgn vrefp 0 rppd w=1u l=495.0u m=1 b=0
XRDNN vgn vrefn 0 rppd w=1u l=495.0u m=1 b=0

* NEXT STAGE
* R2 into the virtual ground of integrator 2, held at its level, and the
* comparator trim pair's gate load.
Vvg2 vg2 0 0.35
XR2P outp vg2 0 rppd w=1u l=171.5u m=1 b=0
XR2N outn vg2 0 rppd w=1u l=171.5u m=1 b=0
XCTP outp 0 cap_cmim w=3.6u l=3.6u m=1
XCTN outn 0 cap_cmim w=3.6u l=3.6u m=1

.control
save v(vgp) v(vgn) v(outp) v(outn) i(vdd)
op
let vg = v(vgp)
let out_cm = (v(outp) + v(outn)) / 2
echo "virtual_ground_v = $&vg"
echo "output_cm_v = $&out_cm"

* Supply current from a transient, not from the operating point
tran 1n 200n
meas tran supply_avg_a avg i(vdd) from=100n to=200n
let ota_current_ua = -1e6 * supply_avg_a
echo "ota_current_ua = $&ota_current_ua"
.endc
.end
