R1 C1 of integrator 1 at a held code, from a differential input step through R1
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/trim_common.sp
.temp @TEMP@
.param t_release=@RELEASE@ t_on=@ON@ t_off=@OFF@
.param vd=0.25

* CLOCK STOPPED, ENABLE HIGH
.param clock_on=0 clock_delay=0 enable_from=1 enable_at={period}

* INPUT STEP
* A differential step of vd about the 0.25 V common mode, near the trim's
* ramp in height and length.
vinp inp_s 0 pwl(0 0.25 {t_on} 0.25 {t_on+edge} {0.25+vd/2} {t_off} {0.25+vd/2} {t_off+edge} 0.25)
vinn inn_s 0 pwl(0 0.25 {t_on} 0.25 {t_on+edge} {0.25-vd/2} {t_off} {0.25-vd/2} {t_off+edge} 0.25)

* CODE, TAPS AND RESETS THROUGH KIT CELLS
* Balanced taps, integrator 2 held in reset and the threshold pair off, as
* while integrator 1 ramps in a trial.
xbc0 b0 @B0@ vdd 0 sg13g2_buf_1
xbc1 b1 @B1@ vdd 0 sg13g2_buf_1
xbc2 b2 @B2@ vdd 0 sg13g2_buf_1
xbc3 b3 @B3@ vdd 0 sg13g2_buf_1
xbc4 b4 @B4@ vdd 0 sg13g2_buf_1
xbt0 f0 hi vdd 0 sg13g2_buf_1
xbt1 f1 lo vdd 0 sg13g2_buf_1
xbt2 f2 hi vdd 0 sg13g2_buf_1
xbt3 f3 lo vdd 0 sg13g2_buf_1
xbt4 f4 hi vdd 0 sg13g2_buf_1
xbt5 f5 lo vdd 0 sg13g2_buf_1
xbt6 f6 hi vdd 0 sg13g2_buf_1
xbt7 f7 lo vdd 0 sg13g2_buf_1
xbhold hold hi vdd 0 sg13g2_buf_1
vrst1 rst1_s 0 pwl(0 {vdd} {t_release} {vdd} {t_release+edge} 0)
rrst1 rst1_s rst1_r 1k
xbrst1 rst1 rst1_r vdd 0 sg13g2_buf_2
xbrst2 rst2 hi vdd 0 sg13g2_buf_2
xbth trim_th lo vdd 0 sg13g2_buf_1

.control
save v(xdut.o1p) v(xdut.o1n) v(inp) v(inn) v(xdut.vg1p) v(xdut.vg1n)
tran 1n @STOP@
let held = v(xdut.o1p) - v(xdut.o1n)
let drive = v(inp) - v(inn) - v(xdut.vg1p) + v(xdut.vg1n)
meas tran before_v find held at=@BEFORE@
meas tran after_v find held at=@AFTER@
meas tran drive_vs integ drive from=@BEFORE@ to=@AFTER@
echo "before_v = $&before_v"
echo "after_v = $&after_v"
echo "drive_vs = $&drive_vs"
.endc
.end
