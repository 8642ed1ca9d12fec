.include @ROOT@/spice/integrator1.sp
.include @ROOT@/spice/integrator2.sp
.include @ROOT@/spice/fir_dac.sp
.include @ROOT@/spice/shift_register.sp
.include @ROOT@/spice/ctdsm.sp
.param period=39.0625n edge=100p

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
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

* LEVELS FOR KIT BUFFERS
vhi hi_s 0 {vdd}
rhi hi_s hi 1k
vlo lo_s 0 0
rlo lo_s lo 1k

* MACRO
xdut vdd 0 inp inn vrefp vrefn ibias clk en b0 b1 b2 b3 b4
+ hold f0 f1 f2 f3 f4 f5 f6 f7 rst1 rst2 trim_th dout doutb ctdsm
cdout dout 0 10f
cdoutb doutb 0 10f
