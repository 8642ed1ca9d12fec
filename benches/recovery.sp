whole modulator on transistors, recovery after a 1.2 FS input step
.include $ROOT/benches/loop_fixture.sp
* The step is held for at least the engine's run limit plus 24 clocks, which
* recovery_post.py checks against rtl/trim_engine.sv.
.param vin_cm=0.25 clock=39.0625n step_start=40 step_clocks=80 after_clocks=100
.csparam step_start={step_start} step_clocks={step_clocks} after_clocks={after_clocks}
* the register's reset value, 16
.param code_b4=1 code_b3=0 code_b2=0 code_b1=0 code_b0=0

* INPUT
* Half of full scale, then 1.2 FS for step_clocks, then half again.
.param t_up={(step_start+0.5)*clock} t_down={(step_start+step_clocks+0.5)*clock}
vinp inp_s 0 pwl(0 0.375 {t_up} 0.375 {t_up+1n} 0.55 {t_down} 0.55 {t_down+1n} 0.375)
vinn2 inn_s 0 pwl(0 0.125 {t_up} 0.125 {t_up+1n} -0.05 {t_down} -0.05 {t_down+1n} 0.125)

.control
save v(clk) v(dout) v(ovf) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
let t_end = (step_start + step_clocks + after_clocks + 0.8) * 39.0625e-9
set xtrtol=7
option reltol=1e-3 method=trap
tran 0.5n $&t_end 0 2n
wrdata recovery_bits.txt v(dout) v(ovf) v(xdut.o1p) v(xdut.o1n)
.endc
.end
