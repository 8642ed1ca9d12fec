StrongARM and SR latch decision time at 1 mV overdrive, both signs
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/blocks_common.sp
.param period=@PERIOD@ edge=100p tfirst=10n
.param vod=1m rsource=3k csource=100f

* CLOCK THROUGH A KIT BUFFER
vclk clk_s 0 pulse(0 {vdd} {tfirst} {edge} {edge} {period/2-edge} {period})
rclk clk_s clk_r 50
xclkbuf clk clk_r vdd 0 sg13g2_buf_4
xclkinv clk_n clk vdd 0 sg13g2_inv_1

* INPUTS
* About vcm, the output common mode that OTA2 holds, from the same OTA output
* model as the comparator bench. The sign alternates every period after a 10 mV start.
vdiff diff 0 pwl(0 10m
+ {tfirst+0.75*period} 10m {tfirst+0.75*period+1n} {-vod}
+ {tfirst+1.75*period} {-vod} {tfirst+1.75*period+1n} {vod}
+ {tfirst+2.75*period} {vod} {tfirst+2.75*period+1n} {-vod})
binp inp_s 0 v=v(vcm) + v(diff) / 2
binn inn_s 0 v=v(vcm) - v(diff) / 2
rinp inp_s inp {rsource}
rinn inn_s inn {rsource}
cinp inp 0 {csource}
cinn inn 0 {csource}

* COMPARATOR, LATCH AND THE FIRST FLIP-FLOPS AS LOAD
xcomp vdd 0 clk inp inn outp outn strongarm
xlatch vdd 0 outn outp q qb sr_latch
xreset reset_n vdd 0 sg13g2_tiehi
xflop q0 q0_n clk_n q reset_n vdd 0 sg13g2_dfrbp_1
xflopb qb0 qb0_n clk_n qb reset_n vdd 0 sg13g2_dfrbp_1

.control
save v(clk) v(q)
tran 10p @STOP@
let temp_c = @rprobe[temp]
echo "temp_c = $&temp_c"
let half = @VDD@ / 2

* positive after the third rising edge, negative after the fourth
meas tran rise3 when v(clk)=$&half rise=3
meas tran rise4 when v(clk)=$&half rise=4
meas tran q_up when v(q)=$&half rise=1 td=rise3
meas tran q_down when v(q)=$&half fall=1 td=rise4
let settle3 = rise3 + 15n
let settle4 = rise4 + 15n
meas tran q_high find v(q) at=$&settle3
meas tran q_low find v(q) at=$&settle4
let delay_pos = q_up - rise3
let delay_neg = q_down - rise4
echo "delay_pos_s = $&delay_pos"
echo "delay_neg_s = $&delay_neg"
echo "q_high_v = $&q_high"
echo "q_low_v = $&q_low"
.endc
.end
