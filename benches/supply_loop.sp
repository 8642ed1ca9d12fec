supply current of the running modulator, DC input at half of full scale, trim engine in Icarus
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/loop_fixture.sp
.param vin_dc=@VIN_DC@ vin_cm=@VIN_CM@
* the register's reset value, 16
.param code_b4=1 code_b3=0 code_b2=0 code_b1=0 code_b0=0

* INPUT
vinp inp_s 0 {vin_cm + vin_dc/2}
vinn inn_s 0 {vin_cm - vin_dc/2}

.control
save i(vsupply) v(ovf)
* as in the loop bench
set xtrtol=7
option reltol=1e-3 method=trap
tran 0.5n @STOP@ 0 2n
meas tran supply_a avg i(vsupply) from=@FROM@ to=@TO@
meas tran ovf_peak max v(ovf) from=@FROM@ to=@TO@
let analog_ua = -supply_a * 1e6
echo "analog_ua = $&analog_ua"
echo "ovf_peak_v = $&ovf_peak"
.endc
.end
