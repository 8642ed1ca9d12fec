.include @ROOT@/spice/integrator1.sp
.include @ROOT@/spice/integrator2.sp
.include @ROOT@/spice/fir_dac.sp
.include @ROOT@/spice/shift_register.sp
.include @ROOT@/spice/ctdsm.sp
.include @ROOT@/benches/fixture_sources.sp

* MACRO
xdut vdd 0 inp inn vrefp vrefn ibias clk en b0 b1 b2 b3 b4
+ hold f0 f1 f2 f3 f4 f5 f6 f7 rst1 rst2 trim_th dout doutb ctdsm
cdout dout 0 10f
cdoutb doutb 0 10f
