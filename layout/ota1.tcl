set cell ota1
source [file join [file dirname [info script]] netlist_sizes.tcl]
source [file join [file dirname [info script]] passives.tcl]

# FLOORPLAN
# Rows from the top: the input pair in its own well on tail, the CMFB pair
# in its own well on cmt, the PMOS sources, then the NMOS rows. The input
# pair runs D A B B A | B A A B D. The first-stage loads follow a
# common-centroid pattern about the bias diode.
set rows [list \
    [list pmos {} [list [dummy DP MP1 tail] [piece MP1 a 4] [piece MP2 a 4] [piece MP2 b 4] [piece MP1 b 4]]] \
    [list pmos {} [list [dummy DC MPC1 cmt] [piece MPC1 a 2] [piece MPC2 a 2]]] \
    [list pmos [piece MT {} 1] [list [dummy DV MP3 vdd] [piece MP3 {} 1] [piece MTC a 2] \
        [piece MPN a 2] [piece MPB a 2]]] \
    [list nmos [piece MNB {} 1] [list [piece MN1A a 6] [piece MN2A a 6] [piece MN1A b 6] [piece MN2A b 2]]] \
    [list nmos {} [list [dummy DN MN1 vss] [piece MNC1 a 2] [piece MNC2 a 2] \
        [piece MN1 a 4] [piece MN2 a 4] [piece MN2 b 4] [piece MN1 b 4]]] \
    [list nmos {} [list [dummy DO MN3 vss] [piece MRST a 2] [piece MN3 a 4] [piece MN4 a 4] \
        [piece MN4 b 4] [piece MN3 b 4]]] \
]
set twins {vip vin x1 x2 s1 s2 vop von z1 z2}
set bridges {vip 0 0.275 x1 3 0.275 s1 4 0.275 vop 5 0.275}
set ports {vdd vss vip vin vop von ibias vcmref rst}
set order {vdd vip vin vss tail x1 x2 s1 s2 vop von cms vcmref ncmfb ndump cmt sc1 sc2 nbias ibias rst}
set wells {0 tail 1 cmt 2 vdd}
set more_columns {cms sc1 sc2}
set lower_tie 1
set guard_ring 1
set substrate_tie 1

# PASSIVES
# The Miller capacitors sit side by side on the centre line with their
# zero resistors inside, the CM sense parts and the degeneration resistors
# outside, each side the mirror of the other. RS1 and RS2 run straight
# below, full length, because a bend would change their value.
proc extras {} {
    global ty nrows leftcolumns bus_y bus_pitch
    set ybot [lindex $ty($nrows) end]
    set band [expr {0.6 + [llength $leftcolumns] * 0.6}]
    set level 0
    foreach {left right} {x1 x2 z1 z2 vop von cms cms s1 s2 sc1 sc2 vss vss} {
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
    set xd [expr {$xs + $sense + 2.0}]
    set xdc [expr {$xd + 3.0}]
    foreach side {-1 1} z {RZ1 RZ2} c {CC1 CC2} s {CS1 CS2} d {RD1 RD2} dc {RDC1 RDC2} {
        resistor $z [expr {$side * $xz}] [expr {$top - [size $z l] / 2.0 - 0.5}] 0 [list 0 [expr {$side * 1.0}]]
        capacitor $c [expr {$side * $xc}] [expr {$top - $miller}]
        capacitor $s [expr {$side * $xs}] [expr {$top - $sense}]
        resistor $d [expr {$side * $xd}] [expr {$top - [size $d l] / 2.0 - 0.5}] 0 [list 0 [expr {$side * 1.0}]]
        resistor $dc [expr {$side * $xdc}] [expr {$top - [size $dc l] / 2.0 - 0.5}] 0 [list 0 [expr {$side * 1.0}]]
    }
    # RS1 and RS2 pass below the deepest part of the band above them
    set depth [expr {max(2.0 * $miller, 2.0 * $sense, [size RZ1 l] + 1.0, [size RD1 l] + 1.0, [size RDC1 l] + 1.0)}]
    set yrs [expr {$top - $depth - 2.0}]
    resistor RS1 0 $yrs 1 {0 0}
    resistor RS2 0 [expr {$yrs - 2.0}] -1 {1.5 1.5}
    draw_buses
}

source [file join [file dirname [info script]] mirrored_rows.tcl]
