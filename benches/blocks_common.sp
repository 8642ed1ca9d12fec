* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
vrefp_src vrefp_s 0 0.9
rrefp vrefp_s vrefp 10
crefp vrefp 0 100p
vrefn_src vrefn_s 0 0.1
rrefn vrefn_s vrefn 10
crefn vrefn 0 100p

* LEVELS THROUGH KIT CELLS
vhi hi_s 0 {vdd}
rhi hi_s hi_r 1k
xbhi hi hi_r vdd 0 sg13g2_buf_1
vlo lo_s 0 0
rlo lo_s lo_r 1k
xblo lo lo_r vdd 0 sg13g2_buf_1

* BIAS
* The bench current reaches the bias block through a PMOS mirror, as in the
* trim bench, so both OTAs and vcm come from the macro's own bias.
vbench vbench 0 {vdd}
iref pref 0 10u
xmpref pref pref vbench vbench sg13_lv_pmos w=40u l=1u ng=8 m=1
xmpout ibias pref vbench vbench sg13_lv_pmos w=40u l=1u ng=8 m=1
xbias vdd 0 ibias hi vrefp vrefn ib1 ib2 vcm bias

* TEMPERATURE PROBE
vprobe probe 0 0
rprobe probe 0 1k noisy=0
