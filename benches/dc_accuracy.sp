whole modulator on transistors, DC input for offset and gain error, trim engine in Icarus
.include $ROOT/benches/loop_fixture.sp
* benches/dc_accuracy.py rewrites the input and the code bits for each run
.param vin_dc=0 vin_cm=0.25
.param code_b4=1 code_b3=0 code_b2=0 code_b1=0 code_b0=0

* INPUT
vinp inp_s 0 {vin_cm + vin_dc/2}
vinn inn_s 0 {vin_cm - vin_dc/2}

.control
save v(clk) v(dout) v(ovf)
let first = 4
let settle = 48
let weighted = 256
let t_end = (first + settle + weighted + 0.6) * 39.0625e-9
* the loop bench's settings
set xtrtol=7
option reltol=1e-3 method=trap
tran 0.5n $&t_end 0 2n
wrdata loop_bits.txt v(dout) v(clk)
wrdata overload.txt v(ovf)
.endc
.end
