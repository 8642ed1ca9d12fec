whole modulator on transistors, recovery after a 1.2 FS input step
.include $ROOT/benches/loop_fixture.sp
.param vin_cm=0.25 clock=39.0625n
* the register's reset value, 16
.param code_b4=1 code_b3=0 code_b2=0 code_b1=0 code_b0=0

* INPUT
* Half of full scale, 1.2 FS from clock 40 to clock 80, then half again.
vinp inp_s 0 pwl(0 0.375 {40.5*clock} 0.375 {40.5*clock+1n} 0.55 {80.5*clock} 0.55 {80.5*clock+1n} 0.375)
vinn2 inn_s 0 pwl(0 0.125 {40.5*clock} 0.125 {40.5*clock+1n} -0.05 {80.5*clock} -0.05 {80.5*clock+1n} 0.125)

.control
save v(clk) v(dout) v(ovf) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
option reltol=1e-3
tran 0.5n 7.05u 0 0.5n
wrdata recovery_bits.txt v(dout) v(ovf) v(xdut.o1p) v(xdut.o1n)
.endc
.end
