* strongarm and sr_latch decision time with 1 mV overdrive
.param period=39.0625n edge=100p tfirst=10n
.param vcm=0.45 vod=1m
.param rsource=3k csource=100f

* SUPPLIES, THE COMPARATOR AND LATCH ON THEIR OWN SOURCE
vsupply vdd 0 {vdd}
vcore vdd_core 0 {vdd}
vground vss 0 0

* CLOCK THROUGH A KIT BUFFER
vclk clk_src 0 pulse(0 {vdd} {tfirst} {edge} {edge} {period/2-edge} {period})
rclk clk_src clk_in 50
xclkbuf clk clk_in vdd vss sg13g2_buf_4
xclkinv clk_n clk vdd vss sg13g2_inv_1

* INPUTS FROM AN OTA OUTPUT MODEL
* The sign alternates every period after a 10 mV start.
vdiff diff 0 pwl(0 10m
+ {tfirst+0.75*period} 10m {tfirst+0.75*period+1n} {-vod}
+ {tfirst+1.75*period} {-vod} {tfirst+1.75*period+1n} {vod}
+ {tfirst+2.75*period} {vod} {tfirst+2.75*period+1n} {-vod}
+ {tfirst+3.75*period} {-vod} {tfirst+3.75*period+1n} {vod})
binp inp_src 0 v={vcm} + v(diff)/2
binn inn_src 0 v={vcm} - v(diff)/2
rinp inp_src inp {rsource}
rinn inn_src inn {rsource}
cinp inp 0 {csource}
cinn inn 0 {csource}

* COMPARATOR, LATCH AND THE SHIFT REGISTER'S FIRST FLIP-FLOP AS LOAD
xcomp vdd_core vss clk inp inn outp outn strongarm
xlatch vdd_core vss outn outp q qb sr_latch
xreset reset_n vdd vss sg13g2_tiehi
xflop q0 q0_n clk_n q reset_n vdd vss sg13g2_dfrbp_1
xflopb qb0 qb0_n clk_n qb reset_n vdd vss sg13g2_dfrbp_1

.control
save v(vdd) v(clk) v(q) v(qb) v(outp) v(outn) i(vcore)
tran 10p 200n
let half = v(vdd)[0] / 2

* core current over periods 3 and 4, and late in the low phase before period 5
meas tran core_avg avg i(vcore) from=88.125n to=166.25n
meas tran core_idle avg i(vcore) from=155n to=165n
let core_avg_ua = -core_avg * 1e6
let core_idle_na = -core_idle * 1e9

* signal pair: decision after each sign change, a full period when the latch shows the wrong sign
foreach cycle 3 4
  meas tran clk_edge when v(clk)=$&half rise=$cycle
  let settled = clk_edge + 15n
  meas tran q_settled find v(q) at=$&settled
  if $cycle = 3
    meas tran q_edge when v(q)=$&half rise=1 td=$&clk_edge
    let right = q_settled gt half
  else
    meas tran q_edge when v(q)=$&half fall=1 td=$&clk_edge
    let right = q_settled lt half
  end
  if right
    let delay_$cycle = (q_edge - clk_edge) * 1e9
  else
    let delay_$cycle = 39.0625
  end
end

echo "decision_pos_ns = $&delay_3"
echo "decision_neg_ns = $&delay_4"
let decision = max(delay_3, delay_4)
echo "decision_ns = $&decision"
echo "core_supply_ua = $&core_avg_ua"
echo "core_idle_na = $&core_idle_na"
.endc
.end
