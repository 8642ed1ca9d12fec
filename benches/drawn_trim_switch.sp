* trim_switch alone: on resistance in both states into Rth, and leakage when disabled
.include $ROOT/spice/loop_values.sp
.include $ROOT/spice/rppd_length.sp

* SUPPLIES AND REFERENCES
vsupply vdd 0 {vdd}
vground vss 0 0
vrefp_src refp_in 0 0.9
vrefn_src refn_in 0 0.1
rrefp refp_in vrefp 10
rrefn refn_in vrefn 10

* CONTROLS FROM KIT BUFFERS
* d high (out to vrefn), then low (out to vrefp), then en low with d high
ven en_src 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
vd d_src 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 250n 0 250.1n {vdd})
xenbuf en en_src vdd vss sg13g2_buf_1
xdbuf d d_src vdd vss sg13g2_buf_1

* SWITCH INTO RTH AT THE VIRTUAL-GROUND LEVEL OF INTEGRATOR 2
xdut vdd vss en d vrefp vrefn out trim_switch
xrth out sum vss rppd w=0.5u l={rppd_length(int2_rth, 0.5u, 3)} b=3 m=1
vsum sum 0 0.35

.control
save v(out) v(vrefp) v(vrefn) i(vsum)
tran 0.1n 300n
meas tran v_out_n avg v(out) from=80n to=95n
meas tran v_ref_n avg v(vrefn) from=80n to=95n
meas tran i_n avg i(vsum) from=80n to=95n
meas tran v_out_p avg v(out) from=180n to=195n
meas tran v_ref_p avg v(vrefp) from=180n to=195n
meas tran i_p avg i(vsum) from=180n to=195n
meas tran i_off avg i(vsum) from=280n to=295n
let ron_p = (v_ref_p - v_out_p) / abs(i_p) / 1e3
let ron_n = (v_out_n - v_ref_n) / abs(i_n) / 1e3
let ioff = abs(i_off) * 1e9
echo "ron_vrefp_kohm = $&ron_p"
echo "ron_vrefn_kohm = $&ron_n"
if ron_p > ron_n
  let ron = ron_p
else
  let ron = ron_n
end
echo "ron_kohm = $&ron"
echo "off_current_na = $&ioff"
.endc
.end
