FIR DAC and NRZ tap behind the shift register, tap currents and delays, and the Rth pair
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/shift_register.sp
.include @ROOT@/spice/fir_dac.sp
.include @ROOT@/spice/integrator2.sp
.include @ROOT@/benches/blocks_common.sp
.param period=@PERIOD@ edge=100p tfirst=10n

* CLOCK, RESET AND DATA THROUGH KIT CELLS
vclk clk_s 0 pulse(0 {vdd} {tfirst} {edge} {edge} {period/2-edge} {period})
rclk clk_s clk_r 50
xclkbuf clk clk_r vdd 0 sg13g2_buf_4
vreset reset_s 0 pwl(0 0 5n 0 {5n+edge} {vdd})
rreset reset_s reset_r 50
xresetbuf rst_n reset_r vdd 0 sg13g2_buf_1

* Eight ones and then eight zeros enter the register, and each of the 16
* falling edges that take them moves exactly one tap.
vdata data_s 0 pwl(0 0 {tfirst+0.7*period} 0 {tfirst+0.7*period+edge} {vdd}
+ {tfirst+8.7*period} {vdd} {tfirst+8.7*period+edge} 0)
rdata data_s data_r 50
xdatabuf d data_r vdd 0 sg13g2_buf_1

* REGISTER AND DAC
xreg vdd 0 clk d rst_n lo lo lo lo lo lo lo lo lo
+ q0 q1 q2 q3 q4 q5 q6 q7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 shift_register
xdac vdd 0 q0 q1 q2 q3 q4 q5 q6 q7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 vrefp vrefn sump sumn nrzp nrzn fir_dac

* VIRTUAL GROUNDS AT THEIR LEVELS
vsump sump 0 @VG1@
vsumn sumn 0 @VG1@
vnrzp nrzp 0 @VG2@
vnrzn nrzn 0 @VG2@

* THRESHOLD PAIR
* Integrator 2 in reset with its inputs and virtual grounds held at the VG2
* level, so only the Rth pair moves their currents when trim_th rises. It
* rises while Q0 holds the ones and stays on through the zeros, which reverse it.
vth_s th_s 0 pwl(0 0 {tfirst+5*period} 0 {tfirst+5*period+edge} {vdd})
rth_r th_s th_r 50
xthbuf trim_th th_r vdd 0 sg13g2_buf_1
vi2p i2p 0 @VG2@
vi2n i2n 0 @VG2@
vg2p g2p 0 @VG2@
vg2n g2n 0 @VG2@
xint2 vdd 0 i2p i2n g2p g2n o2p o2n lo lo lo lo hi hi ib2 vcm vrefp vrefn trim_th q0 qb0 integrator2

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(clk) v(vrefp) v(vrefn) i(vsump) i(vsumn) i(vnrzp) i(vnrzn) i(vg2p) i(vg2n)
tran 0.1n @STOP@ 0 @MAX_STEP@
let temp_c = @rprobe[temp]
echo "temp_c = $&temp_c"
let fir = i(vsump) - i(vsumn)
let nrz = i(vnrzp) - i(vnrzn)
let threshold = i(vg2p) - i(vg2n)
let vref = v(vrefp) - v(vrefn)
let clock = v(clk)
wrdata dac.txt clock fir nrz threshold vref
.endc
.end
