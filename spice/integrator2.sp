.include loop_values.sp

* TRIM THRESHOLD
* Rth is 0.5 um wide like Rc, so the threshold Vth = 0.8 V R2 (1/Rc - 1/Rth)
* rests on the ratio Rc/Rth, and R1 Rc / (R2 Rtap) cancels the width bias.
* The trip point is Vo1 = 1.6 V N Ts / (Rtap C1) with N = 9 and C1 half an
* LSB above nominal. Rth allows for the NRZ switch's Ron (about 0.68k) and for
* the trip point found 2.5 % below the ideal ramp by the trim bench at tt and
* ss (finite OTA gain and switch resistance); model/loop_study.py works it out.

.subckt integrator2 vdd vss inp inn vgp vgn outp outn b0 b1 b2 b3 b4 rst ibias vcm
+ vrefp vrefn trim_th q0 qb0

* RESISTORS
* int2_resistors holds R2 (inp to vgp), Rz (vgp to zp), the pull-down Rpd
* (vgp to vss) and the threshold resistor Rth (thp to vgp), and the same on
* the other side. No dummy switch here: the NRZ tap switch is about 1% of Rc
* and only moves a loop coefficient, not the trimmed RC. The pull-downs move
* VG2 from about 0.46 V down to the level of VG1 (0.35 V), so the PMOS pair
* of ota2 keeps its tail in saturation at ss, 1.08 V, -40 C.
XRES inp inn vgp vgn zp zn thp thn vss int2_resistors

* OTA AND FEEDBACK BANKS
XOTA vdd vss vgp vgn outp outn ibias vcm rst ota2
XBP outn zp b0 b1 b2 b3 b4 vdd vss cap_bank2
XBN outp zn b0 b1 b2 b3 b4 vdd vss cap_bank2

* TRIM THRESHOLD PAIR
* On only while trim_th is high. It adds 0.8 V / Rth to the differential
* current in the sense of integrator 1's held output, against the NRZ tap.
* The pair takes Q0 as the NRZ switches do, crossed, so the threshold
* reverses with the NRZ tap when the second pass inverts the taps.
XTSP vdd vss trim_th qb0 vrefp vrefn thp trim_switch
XTSN vdd vss trim_th q0 vrefp vrefn thn trim_switch

* DIFFERENTIAL RESET
XMRG vgp rst vgn vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XMRO outp rst outn vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1

* WIRE LOADS
* Cw* are wire-load estimates.
CwGP vgp vss 3f
CwGN vgn vss 3f
CwOP outp vss 3f
CwON outn vss 3f
.ends integrator2
