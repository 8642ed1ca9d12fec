engine load test
.model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=20p fall_delay=20p
.model to_analog dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=100p t_fall=100p input_load=1f
.model engine d_cosim simulation="ivlng" sim_args=["SIMARG"] delay=200p
vclk clk 0 pulse(0 1.2 5n 0.1n 0.1n 19.5n 39.0625n)
ven en 0 1.2
vz zero 0 0
vo one 0 1.2
ain [clk en zero zero zero zero zero zero zero one]
+ [d_clk d_rst_n d_start d_cmp d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_load] to_digital
aengine [d_clk d_rst_n d_start d_cmp d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_load]
+ [d_c4 d_c3 d_c2 d_c1 d_c0 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_hold d_int1_rst d_int2_rst d_th d_run d_ovf d_busy d_done] engine
aout [d_c4 d_run] [c4 run] to_analog
.control
tran 1n 200n
meas tran c4_v find v(c4) at=190n
.endc
.end
