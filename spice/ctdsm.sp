* Second-order CT delta-sigma modulator with the semi-digital FIR feedback DAC

.subckt ctdsm vdd vss inp inn vrefp vrefn ibias clk en b0 b1 b2 b3 b4
+ hold f0 f1 f2 f3 f4 f5 f6 f7 int1_rst int2_rst trim_th dout doutb

* BIAS AND COMMON MODE
XBIAS vdd vss ibias en vrefp vrefn ib1 ib2 vcm bias

* LOOP FILTER
XINT1 vdd vss inp inn vg1p vg1n o1p o1n b0 b1 b2 b3 b4 int1_rst ib1 vcm integrator1
XINT2 vdd vss o1p o1n vg2p vg2n o2p o2n b0 b1 b2 b3 b4 int2_rst ib2 vcm vrefp vrefn trim_th
+ q0 qb0 integrator2

* QUANTIZER
* Integrator 2 drives the comparator directly, with no switch in between.
XCMP vdd vss clk o2p o2n cmpp cmpn strongarm
XLAT vdd vss cmpn cmpp bit bitb sr_latch

* SHIFT REGISTER AND FIR DAC
XSR vdd vss clk bit en hold f0 f1 f2 f3 f4 f5 f6 f7 q0 q1 q2 q3 q4 q5 q6 q7
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 shift_register
XDAC vdd vss q0 q1 q2 q3 q4 q5 q6 q7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7
+ vrefp vrefn vg1p vg1n vg2p vg2n fir_dac

* OUTPUT
XOUT dout bit vdd vss sg13g2_buf_2
XOUTB doutb bitb vdd vss sg13g2_buf_2

* WIRE LOADS
* Cw* are estimates of the routing between blocks.
CwO1P o1p vss 10f
CwO1N o1n vss 10f
CwO2P o2p vss 10f
CwO2N o2n vss 10f
CwG1P vg1p vss 15f
CwG1N vg1n vss 15f
CwG2P vg2p vss 10f
CwG2N vg2n vss 10f
CwCK clk vss 20f
.ends ctdsm
