R1 with its dummy switch, R2, Rz and both capacitor banks at every code
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/integrator1.sp
.include @ROOT@/spice/integrator2.sp
.include @ROOT@/benches/blocks_common.sp
.temp @TEMP@

* INPUT RESISTORS
* Each resistor is in the design's own leaf, from the input's level to its
* virtual ground held at the level that the OTA gives it.
vr1 r1_in 0 @INPUT_CM@
@R1@
@DSP@
vr1p_vg r1p_vg 0 @VG1@
@DSN@
vr1n_vg r1n_vg 0 @VG1@
vr2 r2_in 0 @O1_CM@
@R2@
vr2p_vg r2p_vg 0 @VG2@
vr2n_vg r2n_vg 0 @VG2@

* ZERO RESISTORS
* They carry only the bank's current, so they are swept a little about VG2.
vrz rz_in 0 @VG2@
@RZ@
vrzp_bank rzp_bank 0 @VG2@
vrzn_bank rzn_bank 0 @VG2@

* BANKS AT EVERY CODE
* The output plate is driven about the output common mode and each virtual
* ground plate ends in its own source at the virtual-ground level.
vtop1 top1 0 dc @O1_CM@ ac 1
vtop2 top2 0 dc @O2_CM@ ac 1
@BANKS@

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
op
let temp_c = @rprobe[temp]
echo "temp_c = $&temp_c"

dc vr1 @R1_FROM@ @R1_TO@ 10m
let r1p = i(vr1p_vg)
let r1n = i(vr1n_vg)
wrdata r1.txt r1p r1n
dc vr2 @R2_FROM@ @R2_TO@ 10m
let r2p = i(vr2p_vg)
let r2n = i(vr2n_vg)
wrdata r2.txt r2p r2n
dc vrz @RZ_FROM@ @RZ_TO@ 5m
let rzp = i(vrzp_bank)
let rzn = i(vrzn_bank)
wrdata rz.txt rzp rzn
@BANK_READ@
.endc
.end
