set cell ota2
source [file join [file dirname [info script]] netlist_sizes.tcl]
source [file join [file dirname [info script]] passives.tcl]

# FLOORPLAN
# Rows from the top: the input pair in its own well on tail, the CMFB pair
# in its own well on cmt, the PMOS sources, then the NMOS rows. Pair and
# loads each follow a common-centroid pattern about the centre line. The
# loads take the finger width of the halved CMFB diodes that they mirror.
set rows [list \
    [list pmos {} [list [dummy DP MP1 tail] [piece MP1 a 6] [piece MP2 a 6] [piece MP1 b 6] [piece MP2 b 2]]] \
    [list pmos {} [list [dummy DC MPC1 cmt] [piece MPC1 a 2] [piece MPC2 a 2]]] \
    [list pmos [piece MT {} 1] [list [dummy DV MP3 vdd] [piece MP3 {} 1] [piece MTC a 2] [piece MPB a 2]]] \
    [list nmos {} [list [dummy DN MN1 vss] [piece MNC1 a 2] [piece MNC2 a 2] \
        [piece MN1 a 8] [piece MN2 a 8] [piece MN2 b 8] [piece MN1 b 8] \
        [piece MN1 c 8] [piece MN2 c 8] [piece MN2 d 8] [piece MN1 d 8]]] \
    [list nmos {} [list [dummy DO MN3 vss] [piece MRST a 2] [piece MN3 a 4] [piece MN4 a 4] \
        [piece MN4 b 4] [piece MN3 b 4]]] \
]
set twins {vip vin x1 x2 vop von z1 z2}
set bridges {vip 0 0.275 x1 3 0.275 vop 4 0.275}
set ports {vdd vss vip vin vop von ibias vcmref rst}
set order {vdd vip vin vss tail x1 x2 vop von cms vcmref ncmfb ndump cmt ibias rst}
set wells {0 tail 1 cmt 2 vdd}
set more_columns {cms}
set lower_tie 1
set guard_ring 1
set substrate_tie 1

# PASSIVES
# The Miller capacitors sit side by side on the centre line with their
# zero resistors inside and the CM sense capacitors outside. RS1 and RS2
# run straight below, full length, because a bend would change their value.
proc extras {} {
    global ty nrows leftcolumns bus_y bus_pitch
    set ybot [lindex $ty($nrows) end]
    set band [expr {0.6 + [llength $leftcolumns] * 0.6}]
    set level 0
    foreach {left right} {x1 x2 z1 z2 vop von cms cms} {
        set bus_y($left) [expr {$ybot - 2.0 - $level * $bus_pitch}]
        set bus_y($right) $bus_y($left)
        incr level
    }
    set top [expr {$ybot - 2.0 - $level * $bus_pitch - 1.5}]

    set miller [expr {[size CC1 w] / 2.0 + 0.6}]
    set sense [expr {[size CS1 w] / 2.0 + 0.6}]
    set xz [expr {$band + 1.5}]
    set xc [expr {$xz + 2.0 + $miller}]
    set xs [expr {$xc + $miller + 2.0 + $sense}]
    foreach side {-1 1} z {RZ1 RZ2} c {CC1 CC2} s {CS1 CS2} {
        resistor $z [expr {$side * $xz}] [expr {$top - [size $z l] / 2.0 - 0.5}] 0 [list 0 [expr {$side * 1.0}]]
        capacitor $c [expr {$side * $xc}] [expr {$top - $miller}]
        capacitor $s [expr {$side * $xs}] [expr {$top - $sense}]
    }
    # RS1 and RS2 pass below the deepest part of the band above them
    set yrs [expr {$top - max(2.0 * $miller, 2.0 * $sense, [size RZ1 l] + 1.5) - 2.0}]
    resistor RS1 0 $yrs 1 {0 0}
    resistor RS2 0 [expr {$yrs - 2.0}] -1 {1.5 1.5}
    draw_buses
}

source [file join [file dirname [info script]] mirrored_rows.tcl]
