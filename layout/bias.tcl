set cell bias
source [file join [file dirname [info script]] netlist_sizes.tcl]
source [file join [file dirname [info script]] passives.tcl]

# FLOORPLAN
# The mirror runs A B D D B A | B A D D A B, its diode (D) cut into the
# same narrow fingers as the outputs, because a ratio of unequal finger
# widths moved the output current by 7% at ss and -40 C.
set rows [list \
    [list pmos [piece MPI {} 1] [list [piece MPV a 2] [piece MPU1 {} 1]]] \
    [list nmos {} [list [dummy DM MN1 vss] [piece MN1 a 4] [piece MN2 a 4] [piece MND a 4] [piece MND b 4] \
        [piece MN2 b 4] [piece MN1 b 4]]] \
    [list nmos [piece MNE0 {} 1] [list [piece MNE1 {} 1]]] \
    [list nmos [piece MNI {} 1] {}] \
]
set twins {ib_ota1 ib_ota2 source1 source2}
set bridges {ib_ota1 1 0.275 source1 2 0.275}
set ports {vdd vss ibias_in en vrefp vrefn ib_ota1 ib_ota2 vcm}
set order {vdd vss ib_ota1 ib_ota2 source1 source2 ibias_in source0 en enb vrefp vtop}
set more_columns {vtop}
set lower_tie 0
set guard_ring 1

# PASSIVES
# The divider resistors run straight below, full length, and the filter
# capacitor sits right of the centre.
proc extras {} {
    global ty nrows leftcolumns bus_y bus_pitch
    set ybot [lindex $ty($nrows) end]
    set band [expr {0.6 + [llength $leftcolumns] * 0.6}]
    set level 0
    foreach net {vtop vcm vrefn vss} {
        set bus_y($net) [expr {$ybot - 2.0 - $level * $bus_pitch}]
        incr level
    }
    set top [expr {$ybot - 2.0 - $level * $bus_pitch - 1.5}]
    set half [expr {[size CV w] / 2.0 + 0.6}]
    capacitor CV [expr {$band + 2.0 + $half}] [expr {$top - $half}]
    set y [expr {$top - 2.0 * $half - 2.0}]
    resistor RVT 0 $y 1 {0 0}
    resistor RVB 0 [expr {$y - 2.0}] -1 {0 0}
    draw_buses
}

source [file join [file dirname [info script]] mirrored_rows.tcl]
