.include loop_values.sp

.subckt integrator1 vdd vss inp inn vgp vgn outp outn b0 b1 b2 b3 b4 rst ibias vcm

* INPUT RESISTORS
* The dummy switch sits at the virtual-ground end, where an NMOS with its gate
* at vdd still conducts at ss, 1.08 V, -40 C; at the input end it would not.
XR1 inp inn r1p r1n vss int1_resistors
XDSP vdd vss r1p vgp dummy_switch
XDSN vdd vss r1n vgn dummy_switch

* OTA AND FEEDBACK BANKS
* Each bank runs from a virtual ground to the opposite output, so outp rises
* while current enters vgp.
XOTA vdd vss vgp vgn outp outn ibias vcm rst ota1
XBP outn vgp b0 b1 b2 b3 b4 vdd vss cap_bank1
XBN outp vgn b0 b1 b2 b3 b4 vdd vss cap_bank1

* DIFFERENTIAL RESET
* Never short a virtual ground to an output: that pulls the OTA inputs out
* of their common-mode range. The OTA's own rst joins its first-stage
* outputs, so its Miller capacitors carry nothing from one trial to the next.
XMRG vgp rst vgn vss sg13_lv_nmos w=48u l=0.13u ng=24 m=1
XMRO outp rst outn vss sg13_lv_nmos w=48u l=0.13u ng=24 m=1

* WIRE LOADS
* Cw* are wire-load estimates.
CwGP vgp vss 5f
CwGN vgn vss 5f
CwOP outp vss 5f
CwON outn vss 5f
.ends integrator1
