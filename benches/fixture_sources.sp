* Bench supplies, reference, bias current, clock, enable and input impedance around the modulator
* The deck sets clock_on (0 holds the clock low), clock_delay (first rising
* edge), enable_from (enable level before enable_at, 0 or 1) and enable_at.
.param period=39.0625n edge=100p

* SUPPLY AND REFERENCE
* The reference and the bias current come from their own bench supplies, so
* that i(vsupply) is the macro's own current.
vsupply vdd 0 {vdd}
vrefp_src vrefp_s 0 0.9
rrefp vrefp_s vrefp 10
crefp vrefp 0 100p
vrefn_src vrefn_s 0 0.1
rrefn vrefn_s vrefn 10
crefn vrefn 0 100p

* BIAS
* The bench current reaches ibias through a PMOS mirror, its real source impedance.
vbench vbench 0 {vdd}
iref pref 0 10u
xmpref pref pref vbench vbench sg13_lv_pmos w=40u l=1u ng=8 m=1
xmpout ibias pref vbench vbench sg13_lv_pmos w=40u l=1u ng=8 m=1

* INPUT SOURCE IMPEDANCE
rinp inp_s inp 100
rinn inn_s inn 100
cinp inp 0 2p
cinn inn 0 2p

* CLOCK AND ENABLE
vclk clk_s 0 pulse(0 {clock_on * vdd} {clock_delay} {edge} {edge} {period/2-edge} {period})
rclk clk_s clk_r 50
xclkbuf clk clk_r vdd 0 sg13g2_buf_4
ven en_s 0 pwl(0 {enable_from * vdd} {enable_at} {enable_from * vdd} {enable_at+edge} {vdd})
ren en_s en_r 1k
xenbuf en en_r vdd 0 sg13g2_buf_1

* LEVELS FOR KIT BUFFERS
vhi hi_s 0 {vdd}
rhi hi_s hi 1k
vlo lo_s 0 0
rlo lo_s lo 1k
