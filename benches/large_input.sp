whole modulator on transistors, DC input at 0.85 of full scale, trim engine in Icarus
.include $ROOT/benches/loop_fixture.sp
.param vin_dc=0.425 vin_cm=0.25
* the register's reset value, 16
.param code_b4=1 code_b3=0 code_b2=0 code_b1=0 code_b0=0

* INPUT
vinp inp_s 0 {vin_cm + vin_dc/2}
vinn inn_s 0 {vin_cm - vin_dc/2}

.control
save v(clk) v(dout) v(ovf) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
let first = 4
let settle = 64
let weighted = 256
let t_end = (first + settle + weighted + 0.6) * 39.0625e-9
set xtrtol=7
option reltol=1e-3 method=trap
tran 0.5n $&t_end 0 2n
wrdata large_input_bits.txt v(dout) v(ovf) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
.endc
.end
