.include loop_values.sp

.subckt fir_dac vdd vss q0 q1 q2 q3 q4 q5 q6 q7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 vrefp vrefn outp outn nrzp nrzn

* EIGHT TAPS, 512 KOHM EACH SIDE, AND THE NRZ TAP INTO INTEGRATOR 2
* tap_resistors holds every Rtap as four straight segments in series, so the
* current into the virtual ground lags a switch edge by the tap's distributed
* RC (about RC/6), which one kit rppd would lump at its two ends.
xswp0 vdd vss q0 vrefp vrefn tapp0 ref_switch
xswn0 vdd vss qb0 vrefp vrefn tapn0 ref_switch
xswp1 vdd vss q1 vrefp vrefn tapp1 ref_switch
xswn1 vdd vss qb1 vrefp vrefn tapn1 ref_switch
xswp2 vdd vss q2 vrefp vrefn tapp2 ref_switch
xswn2 vdd vss qb2 vrefp vrefn tapn2 ref_switch
xswp3 vdd vss q3 vrefp vrefn tapp3 ref_switch
xswn3 vdd vss qb3 vrefp vrefn tapn3 ref_switch
xswp4 vdd vss q4 vrefp vrefn tapp4 ref_switch
xswn4 vdd vss qb4 vrefp vrefn tapn4 ref_switch
xswp5 vdd vss q5 vrefp vrefn tapp5 ref_switch
xswn5 vdd vss qb5 vrefp vrefn tapn5 ref_switch
xswp6 vdd vss q6 vrefp vrefn tapp6 ref_switch
xswn6 vdd vss qb6 vrefp vrefn tapn6 ref_switch
xswp7 vdd vss q7 vrefp vrefn tapp7 ref_switch
xswn7 vdd vss qb7 vrefp vrefn tapn7 ref_switch
xswnrzp vdd vss q0 vrefp vrefn nrz_tapp ref_switch
xswnrzn vdd vss qb0 vrefp vrefn nrz_tapn ref_switch
xres tapp0 tapp1 tapp2 tapp3 tapp4 tapp5 tapp6 tapp7
+ tapn0 tapn1 tapn2 tapn3 tapn4 tapn5 tapn6 tapn7 outp outn nrz_tapp nrz_tapn nrzp nrzn vss tap_resistors

* WIRE LOADS
* Estimates of the summing-node and reference routing.
cw_outp outp vss 5f
cw_outn outn vss 5f
cw_nrzp nrzp vss 3f
cw_nrzn nrzn vss 3f
cw_vrefp vrefp vss 5f
cw_vrefn vrefn vss 5f
.ends fir_dac
