set cell tap_resistors

# FLOORPLAN
# Groups left to right, each {group members}: the members' segments sit side
# by side, and the sizes come from the schematic's netlist.
set groups {
    {tap {p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 p6 n6 p7 n7}}
    {c {p n}}
}

source [file join [file dirname [info script]] resistor_rows.tcl]
