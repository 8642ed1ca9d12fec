set cell strongarm

# FLOORPLAN
# A row is a model, a centre device (or {}) and the devices left of the
# centre from the outside in. A device is {name width-per-finger
# stripe-nets gate}, its stripes from left to right, so a device has one
# finger fewer than stripes. Dummies have every terminal on the supply.
set rows {
    {pmos {MT1 2 {tail vdd tail vdd tail} clkb} {
        {MPCK  2 {clkb vdd} clk}
    }}
    {pmos {} {
        {DI    2 {vdd vdd} vdd}
        {MI1a  2 {xp tail} inp}
        {MI2a  2 {xn tail} inn}
        {MI2b  2 {tail xn} inn}
        {MI1b  2 {tail xp} inp}
    }}
    {pmos {} {
        {MOP1  1 {outp vdd outp} dp}
        {DLP   1 {vdd vdd} vdd}
        {MLP1a 1 {dp xp} dn}
        {MLP2a 1 {dn xn} dp}
        {MLP2b 1 {xn dn} dp}
        {MLP1b 1 {xp dp} dn}
    }}
    {nmos {} {
        {MS1   1 {xp vss} clkb}
        {MS3   1 {dp vss} clkb}
        {MLN1a 0.5 {dp vss} dn}
        {MLN2a 0.5 {dn vss} dp}
        {MLN2b 0.5 {vss dn} dp}
        {MLN1b 0.5 {vss dp} dn}
    }}
    {nmos {} {
        {MON1  0.5 {outp vss outp} dp}
        {MNCK  1 {clkb vss} clk}
    }}
}
set twins {inp inn xp xn dp dn outp outn}
# Twin pairs bridged across the centre: the row they cross over and half
# the distance between the two bridges.
set bridges {inp 1 0.275 xp 2 0.275 dp 3 0.275}
set ports {vdd vss clk inp inn outp outn}
set order {vdd inp inn vss xp xn dp dn tail clkb clk outp}   ;# columns from the centre out; supplies part the twins from clocks
set lower_tie 1      ;# a second n-well tie under the last PMOS row

source [file join [file dirname [info script]] mirrored_rows.tcl]
