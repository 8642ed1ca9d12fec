.include $ROOT/spice/integrator1.sp
.include $ROOT/spice/integrator2.sp
.include $ROOT/spice/fir_dac.sp
.include $ROOT/spice/shift_register.sp
.include $ROOT/spice/ctdsm.sp
* Modulator with its supplies, reference, clock and trim engine, for the loop benches
.include $ROOT/benches/fixture_sources.sp
.param clock_on=1 clock_delay={period/2} enable_from=0 enable_at={1.25*period}

* DECISION BREAKPOINTS
* The loop decks run at trtol 7 (benches/loop.sp). A long step into the
* comparator's regeneration then stopped some mismatch samples with
* 'timestep too small', so these sources put a breakpoint every 0.25 ns from
* 0.1 to 2.85 ns after each rising clock edge. They drive only their resistors.
vbk1 bk1 0 pulse(0 1 {clock_delay+0.1n} 0.25n 0.25n 0.25n {period})
vbk2 bk2 0 pulse(0 1 {clock_delay+1.1n} 0.25n 0.25n 0.25n {period})
vbk3 bk3 0 pulse(0 1 {clock_delay+2.1n} 0.25n 0.25n 0.25n {period})
rbk1 bk1 0 1k
rbk2 bk2 0 1k
rbk3 bk3 0 1k

* TRIM ENGINE
* It loads the code given by code_b4..code_b0 through code_in and load at
* power-up and watches the bitstream for overload while the loop runs.
* One threshold: a band between in_low and in_high gives the engine an unknown
* clock level on every edge, and Icarus counts 0-x-1 as two rising edges.
.model to_digital adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p input_load=1f
.model engine d_cosim simulation="ivlng" sim_args=["$ROOT/build/trim/trim_engine.vvp"] delay=200p
xtiehi one vdd 0 sg13g2_tiehi
xtielo zero vdd 0 sg13g2_tielo
vci4 ci4 0 {code_b4 * vdd}
vci3 ci3 0 {code_b3 * vdd}
vci2 ci2 0 {code_b2 * vdd}
vci1 ci1 0 {code_b1 * vdd}
vci0 ci0 0 {code_b0 * vdd}
ain [clk en zero dout ci4 ci3 ci2 ci1 ci0 one]
+ [d_clk d_rst_n d_start d_cmp d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_load] to_digital
aengine [d_clk d_rst_n d_start d_cmp d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_load]
+ [d_c4 d_c3 d_c2 d_c1 d_c0 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_hold d_int1_rst d_int2_rst d_th d_run d_ovf d_busy d_done] engine
aout [d_c4 d_c3 d_c2 d_c1 d_c0 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_hold d_int1_rst d_int2_rst d_th d_ovf d_run]
+ [c4 c3 c2 c1 c0 t7 t6 t5 t4 t3 t2 t1 t0 hold_a rst1_a rst2_a th_a ovf_a run_a] to_analog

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
xbrun run run_a vdd 0 sg13g2_buf_1
xbovf ovf ovf_a vdd 0 sg13g2_buf_1

* MACRO
xdut vdd 0 inp inn vrefp vrefn ibias clk en b0 b1 b2 b3 b4
+ hold f0 f1 f2 f3 f4 f5 f6 f7 rst1 rst2 trim_th dout doutb ctdsm
cdout dout 0 10f
cdoutb doutb 0 10f

