* dummy_switch alone: on resistance at the virtual-ground level with the R1 current
.include $ROOT/spice/loop_values.sp

* SUPPLIES
vsupply vdd 0 {vdd}
vground vss 0 0

* FULL-SCALE R1 CURRENT INTO VG1
* 0.5 V across R1 from an input 0.25 V above the virtual ground
vvg b 0 0.35
iin 0 in {0.5 / int1_r1}
vmeas in a 0
xdut vdd vss a b dummy_switch

.control
save v(a) v(b) i(vmeas)
op
let ron = (v(a) - v(b)) / i(vmeas)
let r1 = 0.5 / i(vmeas)
let ratio = ron / r1 * 100
echo "ron_ohm = $&ron"
echo "ron_r1_percent = $&ratio"
.endc
.end
