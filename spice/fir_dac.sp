.include loop_values.sp
.include rppd_length.sp

.subckt fir_dac vdd vss q0 q1 q2 q3 q4 q5 q6 q7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 vrefp vrefn outp outn nrzp nrzn

* EIGHT TAPS, 512 KOHM EACH SIDE
* The taps are 0.5 um wide with five bends. Each is a 996 um run of about
* 96 fF, so RC is about 49 ns and the current into the virtual ground lags a
* switch edge by about RC/6 = 8 ns. The kit model lumps that capacitance at
* the two ends and shows no such lag, so the loop study carries it.
xswp0 vdd vss q0 vrefp vrefn tapp0 ref_switch
xrp0 tapp0 outp vss rppd w=0.5u l={rppd_length(fir_rtap, 0.5u, 5)} b=5 m=1
xswn0 vdd vss qb0 vrefp vrefn tapn0 ref_switch
xrn0 tapn0 outn vss rppd w=0.5u l={rppd_length(fir_rtap, 0.5u, 5)} b=5 m=1
xswp1 vdd vss q1 vrefp vrefn tapp1 ref_switch
xrp1 tapp1 outp vss rppd w=0.5u l={rppd_length(fir_rtap, 0.5u, 5)} b=5 m=1
xswn1 vdd vss qb1 vrefp vrefn tapn1 ref_switch
xrn1 tapn1 outn vss rppd w=0.5u l={rppd_length(fir_rtap, 0.5u, 5)} b=5 m=1
xswp2 vdd vss q2 vrefp vrefn tapp2 ref_switch
xrp2 tapp2 outp vss rppd w=0.5u l={rppd_length(fir_rtap, 0.5u, 5)} b=5 m=1
xswn2 vdd vss qb2 vrefp vrefn tapn2 ref_switch
xrn2 tapn2 outn vss rppd w=0.5u l={rppd_length(fir_rtap, 0.5u, 5)} b=5 m=1
xswp3 vdd vss q3 vrefp vrefn tapp3 ref_switch
xrp3 tapp3 outp vss rppd w=0.5u l={rppd_length(fir_rtap, 0.5u, 5)} b=5 m=1
xswn3 vdd vss qb3 vrefp vrefn tapn3 ref_switch
xrn3 tapn3 outn vss rppd w=0.5u l={rppd_length(fir_rtap, 0.5u, 5)} b=5 m=1
xswp4 vdd vss q4 vrefp vrefn tapp4 ref_switch
xrp4 tapp4 outp vss rppd w=0.5u l={rppd_length(fir_rtap, 0.5u, 5)} b=5 m=1
xswn4 vdd vss qb4 vrefp vrefn tapn4 ref_switch
xrn4 tapn4 outn vss rppd w=0.5u l={rppd_length(fir_rtap, 0.5u, 5)} b=5 m=1
xswp5 vdd vss q5 vrefp vrefn tapp5 ref_switch
xrp5 tapp5 outp vss rppd w=0.5u l={rppd_length(fir_rtap, 0.5u, 5)} b=5 m=1
xswn5 vdd vss qb5 vrefp vrefn tapn5 ref_switch
xrn5 tapn5 outn vss rppd w=0.5u l={rppd_length(fir_rtap, 0.5u, 5)} b=5 m=1
xswp6 vdd vss q6 vrefp vrefn tapp6 ref_switch
xrp6 tapp6 outp vss rppd w=0.5u l={rppd_length(fir_rtap, 0.5u, 5)} b=5 m=1
xswn6 vdd vss qb6 vrefp vrefn tapn6 ref_switch
xrn6 tapn6 outn vss rppd w=0.5u l={rppd_length(fir_rtap, 0.5u, 5)} b=5 m=1
xswp7 vdd vss q7 vrefp vrefn tapp7 ref_switch
xrp7 tapp7 outp vss rppd w=0.5u l={rppd_length(fir_rtap, 0.5u, 5)} b=5 m=1
xswn7 vdd vss qb7 vrefp vrefn tapn7 ref_switch
xrn7 tapn7 outn vss rppd w=0.5u l={rppd_length(fir_rtap, 0.5u, 5)} b=5 m=1

* NRZ TAP INTO INTEGRATOR 2
xswnrzp vdd vss q0 vrefp vrefn nrz_tapp ref_switch
xrcp nrz_tapp nrzp vss rppd w=0.5u l={rppd_length(fir_rc, 0.5u, 1)} b=1 m=1
xswnrzn vdd vss qb0 vrefp vrefn nrz_tapn ref_switch
xrcn nrz_tapn nrzn vss rppd w=0.5u l={rppd_length(fir_rc, 0.5u, 1)} b=1 m=1

* WIRE LOADS
* Estimates of the summing-node and reference routing.
cw_outp outp vss 5f
cw_outn outn vss 5f
cw_nrzp nrzp vss 3f
cw_nrzn nrzn vss 3f
cw_vrefp vrefp vss 5f
cw_vrefn vrefn vss 5f
.ends fir_dac
