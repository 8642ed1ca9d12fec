trim search on the whole modulator with the engine in Icarus through d_cosim
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/trim_common.sp
.param tfirst=5n

* INPUT AT ZERO DIFFERENTIAL
vin in_s 0 0.25
rins in_s inp_s 0
rinns in_s inn_s 0

* CLOCK, ENABLE AND START
* Enable rises between two clock edges, and start covers rising edge @START_EDGE@.
.param clock_on=1 clock_delay={tfirst} enable_from=0 enable_at={tfirst+2.5*period}
vstart start_s 0 pwl(0 0 {tfirst+(@START_EDGE@-0.5)*period} 0 {tfirst+(@START_EDGE@-0.5)*period+edge} {vdd}
+ {tfirst+(@START_EDGE@+0.5)*period} {vdd} {tfirst+(@START_EDGE@+0.5)*period+edge} 0)
rstart start_s start_r 1k
xstartbuf start start_r vdd 0 sg13g2_buf_1
xtielo zero vdd 0 sg13g2_tielo

* ENGINE
* One threshold: a band between in_low and in_high would give the engine an
* unknown clock level, and Icarus counts 0-x-1 as two rising edges.
.model to_digital adc_bridge in_low=@VHALF@ in_high=@VHALF@ rise_delay=20p fall_delay=20p
.model to_analog dac_bridge out_low=0 out_high=@VDD@ out_undef=@VHALF@ t_rise=100p t_fall=100p input_load=1f
.model engine d_cosim simulation="ivlng" sim_args=["trim_engine.vvp"] delay=200p

ain [clk en start dout zero zero zero zero zero zero]
+ [d_clk d_rst_n d_start d_cmp d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_load] to_digital
aengine [d_clk d_rst_n d_start d_cmp d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_load]
+ [d_c4 d_c3 d_c2 d_c1 d_c0 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_hold d_int1_rst d_int2_rst d_th d_run d_ovf d_busy d_done] engine
aout [d_c4 d_c3 d_c2 d_c1 d_c0 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_hold d_int1_rst d_int2_rst d_th d_done]
+ [c4 c3 c2 c1 c0 t7 t6 t5 t4 t3 t2 t1 t0 hold_a rst1_a rst2_a th_a done]
+ to_analog

* Kit buffers stand between the bridges and the macro
xbc0 b0 c0 vdd 0 sg13g2_buf_1
xbc1 b1 c1 vdd 0 sg13g2_buf_1
xbc2 b2 c2 vdd 0 sg13g2_buf_1
xbc3 b3 c3 vdd 0 sg13g2_buf_1
xbc4 b4 c4 vdd 0 sg13g2_buf_1
xbt0 f0 t0 vdd 0 sg13g2_buf_1
xbt1 f1 t1 vdd 0 sg13g2_buf_1
xbt2 f2 t2 vdd 0 sg13g2_buf_1
xbt3 f3 t3 vdd 0 sg13g2_buf_1
xbt4 f4 t4 vdd 0 sg13g2_buf_1
xbt5 f5 t5 vdd 0 sg13g2_buf_1
xbt6 f6 t6 vdd 0 sg13g2_buf_1
xbt7 f7 t7 vdd 0 sg13g2_buf_1
xbhold hold hold_a vdd 0 sg13g2_buf_1
xbrst1 rst1 rst1_a vdd 0 sg13g2_buf_2
xbrst2 rst2 rst2_a vdd 0 sg13g2_buf_2
xbth trim_th th_a vdd 0 sg13g2_buf_1

.control
save v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(b0) v(b1) v(b2) v(b3) v(b4) v(done) v(dout)
+ v(rst1) v(rst2) v(trim_th) v(xdut.q0) v(clk)
* reltol 2e-3 and a 2 ns step keep the search within its CPU budget; the
* R1 C1 figures come from the ramp decks at the default reltol.
option reltol=2e-3
tran 2n @STOP@
let held = v(xdut.o1p) - v(xdut.o1n)
let second = v(xdut.o2p) - v(xdut.o2n)
meas tran b0_v find v(b0) at=@READ@
meas tran b1_v find v(b1) at=@READ@
meas tran b2_v find v(b2) at=@READ@
meas tran b3_v find v(b3) at=@READ@
meas tran b4_v find v(b4) at=@READ@
meas tran done_v find v(done) at=@READ@
@TRIALS@
echo "b0_v = $&b0_v"
echo "b1_v = $&b1_v"
echo "b2_v = $&b2_v"
echo "b3_v = $&b3_v"
echo "b4_v = $&b4_v"
echo "done_v = $&done_v"
wrdata @WAVES@ held second v(dout) v(rst1) v(rst2) v(trim_th) v(xdut.q0)
.endc
.end
