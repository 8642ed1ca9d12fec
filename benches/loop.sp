whole modulator on transistors, DC input at half of full scale, trim engine in Icarus
.include $ROOT/benches/loop_fixture.sp
.param vin_dc=0.25 vin_cm=0.25
* the register's reset value, 16
.param code_b4=1 code_b3=0 code_b2=0 code_b1=0 code_b0=0

* INPUT
vinp inp_s 0 {vin_cm + vin_dc/2}
vinn inn_s 0 {vin_cm - vin_dc/2}

* The weighted mean moved by 0.34 % of full scale at most when the settling
* time was cut from 64 to 32 clocks (13 loop runs at the four corners).
.control
save v(clk) v(dout) v(ovf) v(run) i(vsupply) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
let settle = 32
let weighted = 128
let first = 4
let t_start = (first + settle) * 39.0625e-9
let t_stop = (first + settle + weighted) * 39.0625e-9
let t_end = t_stop + 0.6 * 39.0625e-9
* reltol 1e-3 halves the run time; over the first 55 clocks at tt the
* bitstream was the same bit for bit as with 1e-4.
* ngspice lowers trtol from 7 to 1 in a circuit with any XSPICE device. The
* bridges and the engine hold no analog state, so xtrtol puts back the
* default. With the step limit at 2 ns and the decision breakpoints of
* benches/loop_fixture.sp, the 13 loop decks of the c8c7e39 sign-off took
* 67,800 to 76,600 Newton iterations, against about 115,000 at trtol 1 (685
* a clock in a 28-clock run at tt). Seven of the 13 weighted means stayed
* exactly, and six moved by one step of the triangle window (0.048% of full
* scale) after their bits parted at clock 21 or later.
set xtrtol=7
option reltol=1e-3 method=trap
tran 0.5n $&t_end 0 2n
meas tran supply_a avg i(vsupply) from=$&t_start to=$&t_stop
let supply_ua = -supply_a * 1e6
meas tran ovf_peak max v(ovf) from=$&t_start to=$&t_stop
let out1 = v(xdut.o1p) - v(xdut.o1n)
let out2 = v(xdut.o2p) - v(xdut.o2n)
meas tran swing1_high max out1 from=$&t_start to=$&t_stop
meas tran swing1_low min out1 from=$&t_start to=$&t_stop
meas tran swing2_high max out2 from=$&t_start to=$&t_stop
meas tran swing2_low min out2 from=$&t_start to=$&t_stop
let out2_size = abs(out2)
meas tran int2_swing_v max out2_size from=$&t_start to=$&t_stop
print supply_ua ovf_peak swing1_high swing1_low swing2_high swing2_low
wrdata loop_bits.txt v(dout) v(clk)
.endc
.end
