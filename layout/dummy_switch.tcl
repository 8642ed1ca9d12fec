set cell dummy_switch
set here [file dirname [info script]]
source [file join $here netlist_sizes.tcl]
read_sizes [file join $here .. build xschem $cell.spice]

# FLOORPLAN
# One device on the centre line, its fingers alternating a and b.
lassign $sizes(MN) width fingers
set rows [list [list nmos [list MN [expr {$width / $fingers}] [stripes $fingers a b] vdd] {}]]
set twins {}
set bridges {}
set ports {vdd vss a b}
set order {}   ;# columns from the centre out
set lower_tie 0

source [file join $here mirrored_rows.tcl]
