Capacitor banks alone at every code, output-to-virtual-ground and virtual-ground plate capacitance
.param vg=0.35 vout=0.45 code=0

* SUPPLIES AND CODE
vsupply vdd 0 {vdd}
vground vss 0 0
vb0 b0 0 {vdd * (code - 2 * floor(code / 2))}
vb1 b1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vb2 b2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vb3 b3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vb4 b4 0 {vdd * floor(code / 16)}

* BANKS
* Each bank is placed twice. In the first copy the output plate is driven
* and the virtual-ground plate ends in a source, which sees the capacitance
* between the two. In the second the virtual-ground plate is driven, which
* sees that and the plate's parasitic.
vtop1 top1 0 dc {vout} ac 1
vvg1 vg1 0 {vg}
xbank1 top1 vg1 b0 b1 b2 b3 b4 vdd vss cap_bank1
vtop1p top1p 0 {vout}
vvg1p vg1p 0 dc {vg} ac 1
xbank1p top1p vg1p b0 b1 b2 b3 b4 vdd vss cap_bank1

vtop2 top2 0 dc {vout} ac 1
vvg2 vg2 0 {vg}
xbank2 top2 vg2 b0 b1 b2 b3 b4 vdd vss cap_bank2
vtop2p top2p 0 {vout}
vvg2p vg2p 0 dc {vg} ac 1
xbank2p top2p vg2p b0 b1 b2 b3 b4 vdd vss cap_bank2

.control
let code = 0
while code < 32
  alterparam code = $&code
  reset
  ac lin 1 1meg 1meg
  let omega = 2 * pi * 1e6
  foreach bank 1 2
    let through = imag(i(vvg$bank)) / omega * 1e15
    let plate = -imag(i(vvg{$bank}p)) / omega * 1e15 - through
    echo "bank$bank code $&code through_ff $&through plate_ff $&plate"
  end
  destroy
  let code = code + 1
end
.endc
.end
