ota2 loop: drawn OTA2 in integrator 2 at code 31, bank and resistors from the schematic
.include $ROOT/build/xschem/cap_bank2.spice
.include $ROOT/build/xschem/trim_switch.spice
.include $ROOT/spice/integrator2.sp
.include $ROOT/spice/fir_dac.sp
.include $ROOT/spice/rppd_length.sp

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

* INTEGRATOR 1 OUTPUTS AT THEIR COMMON MODE
* A closed-loop OTA1 output is a low impedance well past the loop's crossover.
Vinp inp_src 0 0.455
Rinp inp_src inp 100
Vinn inn_src 0 0.455
Rinn inn_src inn 100

* DUT, BANK AT CODE 31, RESET OFF
X1 vdd 0 inp inn vgp vgn outp outn vdd vdd vdd vdd vdd 0 ibias vcm vrefp vrefn 0 vdd 0 integrator2

* NRZ TAP LOAD
* Rc of the FIR DAC split into two 2 Rc rppd to the references per side, so
* that no net DC current enters either virtual ground. Same width and bend
* as in the FIR DAC.
XRCPP vgp vrefp 0 rppd w=0.5u l={rppd_length(2 * fir_rc, 0.5u, 1)} m=1 b=1
XRCPN vgp vrefn 0 rppd w=0.5u l={rppd_length(2 * fir_rc, 0.5u, 1)} m=1 b=1
XRCNP vgn vrefp 0 rppd w=0.5u l={rppd_length(2 * fir_rc, 0.5u, 1)} m=1 b=1
XRCNN vgn vrefn 0 rppd w=0.5u l={rppd_length(2 * fir_rc, 0.5u, 1)} m=1 b=1

* NEXT STAGE
* The comparator's signal pair, about 20 fF of gate per side
XCGP outp 0 cap_cmim w=3.6u l=3.6u m=1
XCGN outn 0 cap_cmim w=3.6u l=3.6u m=1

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
