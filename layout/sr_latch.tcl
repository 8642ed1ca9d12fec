set cell sr_latch

# FLOORPLAN
# A row is a model, a centre device (or {}) and the devices left of the
# centre from the outside in, each {name width-per-finger stripe-nets gate}.
set rows {
    {pmos {} {
        {MPQ   0.5 {q vdd q} reset_hi}
        {MPSA  0.5 {set_hi vdd set_hi} s_n}
        {MPSB  0.5 {set_hi vdd set_hi} reset_hi}
    }}
    {nmos {} {
        {MNQ   0.5 {q vss} reset_hi}
        {MNSA  0.5 {set_hi stack_s set_hi} s_n}
        {MNSB  0.5 {vss stack_s vss} reset_hi}
    }}
}
set twins {s_n r_n set_hi reset_hi stack_s stack_r q qb}
# Twin pairs bridged across the centre: the row they cross over and half
# the distance between the two bridges.
set bridges {set_hi 0 0.275}
set ports {vdd vss s_n r_n q qb}
set order {vdd set_hi reset_hi q s_n vss}   ;# columns from the centre out; supplies part the twins from clocks
set lower_tie 0

source [file join [file dirname [info script]] mirrored_rows.tcl]
