whole modulator on transistors, -6 dBFS coherent sine, trim engine in Icarus
.include $ROOT/benches/loop_fixture.sp
.param vin_cm=0.25 amplitude=0.25 cycles=3 record=2048
* the code bits are rewritten with the code of the model's search
.param code_b4=1 code_b3=0 code_b2=0 code_b1=0 code_b0=0

* INPUT
* Zero phase at t = 0, as the model's testbench drives it.
vinp inp_s 0 sin({vin_cm} {amplitude/2} {cycles/(record*period)} 0 0 0)
vinn inn_s 0 sin({vin_cm} {-amplitude/2} {cycles/(record*period)} 0 0 0)

.control
save v(clk) v(dout) v(ovf) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
let first = 4
let settle = 64
let record = 2048
let t_end = (first + settle + record + 1) * 39.0625e-9
* the loop bench's settings
set xtrtol=7
option reltol=1e-3 method=trap
tran 0.5n $&t_end 0 2n
wrdata sine_bits.txt v(dout) v(ovf) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
.endc
.end
