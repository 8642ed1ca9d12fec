# PASSIVES BESIDE THE ROWS
# Resistors and MIM capacitors below the MOS rows. Each terminal drops
# straight to a metal4 bus, and each bus runs to its net's column.
set bus_pitch 1.0

proc place {type name x y turn args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    if {$turn} { rotate 90; select cell $name }
    lassign [box values] x1 y1 x2 y2
    move to [snap [expr {$x - ($x2 - $x1) / 2.0}]] [snap [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

proc metal {n} { return metal$n }

# Magic drops a TopVia1 stacked on a via4, so the TopVia1 sits 1.2 um
# below its via4 on a metal5 strap.
proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {
        if {$n == 5} {
            set yv [expr {$y - 1.2}]
            rect metal5 [expr {$x - 0.6}] [expr {$yv - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.25}]
            rect metal6 [expr {$x - 0.9}] [expr {$yv - 0.9}] [expr {$x + 0.9}] [expr {$yv + 0.9}]
            rect via5 [expr {$x - 0.45}] [expr {$yv - 0.45}] [expr {$x + 0.45}] [expr {$yv + 0.45}]
        } else {
            rect [metal $n] [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
            rect [metal [expr {$n + 1}]] [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
            cut via$n $x $y
        }
    }
}

proc vertical {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] [expr {min($y1, $y2) - 0.25}] [expr {$x + $width / 2.0}] [expr {max($y1, $y2) + 0.25}]
}

# A terminal on metal2 (a resistor end) rises as metal3 to its bus. A jog
# moves it sideways first, clear of a neighbour's drop.
proc resistor_drop {net x y jog} {
    global bus_y
    if {$jog != 0} {
        strip metal2 [expr {min($x, $x + $jog) - 0.25}] [expr {max($x, $x + $jog) + 0.25}] $y
        set x [expr {$x + $jog}]
    }
    stack $x $y 2 3
    vertical metal3 $x $y $bus_y($net) 0.3
    stack $x $bus_y($net) 3 4
    bus_reach $net $x
}

# Capacitor plates: the bottom plate (metal5) rises as metal5, the top plate
# as TopMetal1, which must be 1.64 um wide.
proc plate_drop {net x y layer} {
    global bus_y
    if {$layer == 5} {
        vertical metal5 $x $y $bus_y($net) 0.6
        stack $x $bus_y($net) 4 5
    } else {
        vertical metal6 $x $y $bus_y($net) 1.8
        stack $x $bus_y($net) 4 6
    }
    bus_reach $net $x
}

proc bus_reach {net x} {
    global reach
    lappend reach($net) $x
}

# BUSES
# Left buses join the net's left column, right ones its right column; a bus
# with drops on both sides joins both.
proc draw_buses {} {
    global reach bus_y colspan
    foreach net [array names reach] {
        set xs $reach($net)
        set sides {}
        if {[lindex [lsort -real $xs] 0] < 0} { lappend sides left }
        if {[lindex [lsort -real $xs] end] > 0} { lappend sides right }
        foreach side $sides {
            set xcol [column_x $net $side]
            if {$xcol eq ""} { continue }
            lappend xs $xcol
            cut via3 $xcol $bus_y($net)
            lappend colspan($net,$side) $bus_y($net)
        }
        set xs [lsort -real $xs]
        strip metal4 [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] $bus_y($net)

        # a port that no MOS uses is labelled on its bus
        if {[lsearch $::ports $net] >= 0 && [lsearch $::leftcolumns $net] < 0} {
            set xl [snap [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]]
            box $xl [snap $bus_y($net)] $xl [snap $bus_y($net)]
            label $net c metal4
        }
    }
}

# DEVICES
# The generator stops cap_cmim at 30 um a side, while the kit allows a MIM
# of up to 5625 um2 (MIM.g), so its limits are raised to 75 um.
proc capacitor {name x y} {
    set w [size $name w]
    set l [size $name l]
    place cap_cmim $name $x $y 0 w $w l $l wmax 75 lmax 75
    lassign [size $name nets] top bottom
    plate_drop $top [expr {$x + $w / 4.0 * ($x < 0 ? 1 : -1)}] [expr {$y + $l / 2.0 - 1.0}] 6
    plate_drop $bottom [expr {$x - $w / 4.0 * ($x < 0 ? 1 : -1)}] [expr {$y + $l / 2.0 + 0.3}] 5
}

# A resistor is drawn straight, upright (turn 0) with its first net at the
# top, or turned with its first net at the left (turn 1) or right (-1).
proc resistor {name x y turn jogs} {
    set w [size $name w]
    set l [size $name l]
    place rppd $name $x $y [expr {$turn != 0}] w $w l $l bar 0 guard 0 snake 0 nx 1
    set half [expr {$l / 2.0 + 0.24}]
    foreach net [lrange [size $name nets] 0 1] sign {1 -1} jog $jogs {
        if {$turn} {
            resistor_drop $net [expr {$x - $turn * $sign * $half}] $y $jog
        } else {
            resistor_drop $net $x [expr {$y + $sign * $half}] $jog
        }
    }
}
