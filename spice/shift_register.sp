.subckt shift_register vdd vss clk d rst_n hold f0 f1 f2 f3 f4 f5 f6 f7 q0 q1 q2 q3 q4 q5 q6 q7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7

* FALLING-EDGE CLOCK AND FORCE SELECT
xclkinv clk_n clk vdd vss sg13g2_inv_2
xholdinv hold_n hold vdd vss sg13g2_inv_1

* REGISTER, Q0 NEWEST
* The flip-flops without Q_N keep the loop bench small (32 devices each
* against 34), and nothing here used Q_N.
xff0 stage0 clk_n d rst_n vdd vss sg13g2_dfrbpq_1
xff1 stage1 clk_n stage0 rst_n vdd vss sg13g2_dfrbpq_1
xff2 stage2 clk_n stage1 rst_n vdd vss sg13g2_dfrbpq_1
xff3 stage3 clk_n stage2 rst_n vdd vss sg13g2_dfrbpq_1
xff4 stage4 clk_n stage3 rst_n vdd vss sg13g2_dfrbpq_1
xff5 stage5 clk_n stage4 rst_n vdd vss sg13g2_dfrbpq_1
xff6 stage6 clk_n stage5 rst_n vdd vss sg13g2_dfrbpq_1
xff7 stage7 clk_n stage6 rst_n vdd vss sg13g2_dfrbpq_1

* FORCE MUX, HOLD SELECTS FK
* An AND-OR-invert with one shared hold_n gives tapk_n = not (hold ? fk : stagek)
* in 8 devices against the 12 of a mux2 cell.
xsel0 tap0_n stage0 hold_n f0 hold vdd vss sg13g2_a22oi_1
xsel1 tap1_n stage1 hold_n f1 hold vdd vss sg13g2_a22oi_1
xsel2 tap2_n stage2 hold_n f2 hold vdd vss sg13g2_a22oi_1
xsel3 tap3_n stage3 hold_n f3 hold vdd vss sg13g2_a22oi_1
xsel4 tap4_n stage4 hold_n f4 hold vdd vss sg13g2_a22oi_1
xsel5 tap5_n stage5 hold_n f5 hold vdd vss sg13g2_a22oi_1
xsel6 tap6_n stage6 hold_n f6 hold vdd vss sg13g2_a22oi_1
xsel7 tap7_n stage7 hold_n f7 hold vdd vss sg13g2_a22oi_1

* TRUE AND COMPLEMENT DRIVERS
* An inverter and a buffer from the same node have close delays, so each
* switch pair changes together.
xinv0 q0 tap0_n vdd vss sg13g2_inv_1
xbuf0 qb0 tap0_n vdd vss sg13g2_buf_1
xinv1 q1 tap1_n vdd vss sg13g2_inv_1
xbuf1 qb1 tap1_n vdd vss sg13g2_buf_1
xinv2 q2 tap2_n vdd vss sg13g2_inv_1
xbuf2 qb2 tap2_n vdd vss sg13g2_buf_1
xinv3 q3 tap3_n vdd vss sg13g2_inv_1
xbuf3 qb3 tap3_n vdd vss sg13g2_buf_1
xinv4 q4 tap4_n vdd vss sg13g2_inv_1
xbuf4 qb4 tap4_n vdd vss sg13g2_buf_1
xinv5 q5 tap5_n vdd vss sg13g2_inv_1
xbuf5 qb5 tap5_n vdd vss sg13g2_buf_1
xinv6 q6 tap6_n vdd vss sg13g2_inv_1
xbuf6 qb6 tap6_n vdd vss sg13g2_buf_1
xinv7 q7 tap7_n vdd vss sg13g2_inv_1
xbuf7 qb7 tap7_n vdd vss sg13g2_buf_1
.ends shift_register
