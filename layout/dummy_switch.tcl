set cell dummy_switch
set here [file dirname [info script]]
source [file join $here netlist_sizes.tcl]

# FLOORPLAN
# One device on the centre line.
set rows [list [list nmos [piece MN {} 1] {}]]
set twins {}
set bridges {}
set ports {vdd vss a b}
set order {}   ;# columns from the centre out
set lower_tie 0

source [file join $here mirrored_rows.tcl]
