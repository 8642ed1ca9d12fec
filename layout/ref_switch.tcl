set cell ref_switch

# FLOORPLAN
# A row is a model, a centre device (or {}) and the devices left of the
# centre from the outside in, each {name width-per-finger stripe-nets gate}.
set rows {
    {pmos {MP 4 {out vrefp} d} {}}
    {nmos {MN 2 {out vrefn} d} {}}
}
set twins {}
set bridges {}
set ports {vdd vss d vrefp vrefn out}
set order {}   ;# columns from the centre out
set lower_tie 0

source [file join [file dirname [info script]] mirrored_rows.tcl]
