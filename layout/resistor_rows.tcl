# GEOMETRY (um)
set gap 1.0          ;# poly to poly between columns
set head 0.19        ;# head contact centre below the poly end
set pad_row 1.0      ;# first pad row beyond the heads
set track 0.6        ;# metal2 track pitch

proc snap {v} {expr {round($v * 200.0) / 200.0}}
proc rect {layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}
proc cut {layer x y} { rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
proc strap {x1 x2 y} { rect metal1 [expr {min($x1, $x2) - 0.13}] [expr {$y - 0.145}] [expr {max($x1, $x2) + 0.13}] [expr {$y + 0.145}] }
proc stub {x y1 y2} { rect metal1 [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.15}] }

# NETLIST
# Every rppd of the schematic is XR<group>_<member>_s<k>, a straight segment
# k of the chain that makes one resistor, or XR<group>_<member>_s<k>_<j>, one
# of the equal segments in parallel at step k.
set handle [open [file join .. .. xschem $cell.spice]]
set text [read $handle]
close $handle
regsub -all {\n\+} $text { } text
proc micron {value} {
    if {![regexp {^([0-9.eE+-]+)u$} $value -> number]} { error "size $value is not in um" }
    return $number
}
foreach line [split $text \n] {
    if {![regexp -nocase {^XR([^_ ]+)_(\S+)_s([0-9]+)(?:_([0-9]+))? (\S+) (\S+) \S+ rppd (.*)$} $line -> group member k j a b rest]} {
        continue
    }
    if {$j eq ""} { set j 0 }
    regexp {w=(\S+)} $rest -> w
    regexp {l=(\S+)} $rest -> l
    if {![regexp {b=0( |$)} $rest]} { error "$line: segments must be straight" }
    set segment($group,$member,$k,$j) [list $a $b]
    set size($group) [list [micron $w] [micron $l]]
    foreach net [list $a $b] { incr uses($net) }
}

# COLUMNS
# A group is drawn between two dummies of its own size. A chain's segments
# alternate in direction so that neighbours join at one end. A resistor of
# one segment turns its busier net to the bottom. Parallel copies take turns
# with the other members, so a pair is drawn p n p n.
set columns {}
foreach entry $groups {
    lassign $entry group members
    if {![info exists size($group)]} { error "no $group resistors in $cell.spice" }
    lassign $size($group) w l
    set copies 0
    while {[info exists segment($group,[lindex $members 0],0,$copies)]} { incr copies }
    lappend columns [list dummy $w $l vss vss]
    for {set j 0} {$j < $copies} {incr j} {
        foreach member $members {
            set nodes {}
            for {set k 0} {[info exists segment($group,$member,$k,$j)]} {incr k} {
                lassign $segment($group,$member,$k,$j) a b
                if {$k == 0} { lappend nodes $a } elseif {[lindex $nodes end] ne $a} { error "$group $member breaks at $k" }
                lappend nodes $b
            }
            set nsegments [expr {[llength $nodes] - 1}]
            if {$nsegments == 0} { error "no segments for $group $member copy $j" }
            if {$nsegments % 2 && $uses([lindex $nodes end]) > $uses([lindex $nodes 0])} { set nodes [lreverse $nodes] }
            for {set k 0} {$k < $nsegments} {incr k} {
                set low [lindex $nodes [expr {$k + $k % 2}]]
                set high [lindex $nodes [expr {$k + 1 - $k % 2}]]
                lappend columns [list ${group}_${member}_${k}_$j $w $l $low $high]
            }
        }
    }
    lappend columns [list dummy $w $l vss vss]
}

# Every segment read must have been placed.
set placed 0
foreach column $columns { if {[lindex $column 0] ne "dummy"} { incr placed } }
if {$placed != [llength [array names segment]]} {
    error "[llength [array names segment]] segments in $cell.spice, $placed placed"
}

set x 0.0
set centres {}
foreach column $columns {
    set w [lindex $column 1]
    lappend centres [expr {$x + $w / 2.0}]
    set x [expr {$x + $w + $gap}]
}
set xmax [expr {$x - $gap}]
set ncolumns [llength $columns]

load ${cell}_draw

# DEVICES
set index 0
foreach column $columns xc $centres {
    lassign $column name w l
    # The generator refuses a second device of the same sizes, so copies
    # are placed from the first one's cell, each where no copy lies yet.
    set xl [snap [expr {$xc - $w / 2.0}]]
    box $xl 0 $xl 0
    if {[info exists drawn($w,$l)]} {
        set instance [getcell $drawn($w,$l)]
    } else {
        set instance R$index
        magic::gencell sg13g2::rppd $instance w $w l $l nx 1 guard 0 bar 0 snake 0 vias 0 doports 0
        set drawn($w,$l) [instance list celldef $instance]
    }
    select cell $instance
    move to $xl 0
    select clear
    incr index
}

# HEADS
# A head is {column side y net}. Two neighbouring heads on one side that
# carry a net found nowhere else are strapped in metal1.
set heads {}
set index 0
foreach column $columns xc $centres {
    lassign $column name w l low high
    set ytop($index) [expr {$l + 0.86}]
    lappend heads [list $index bottom $head $low] [list $index top [expr {$ytop($index) - $head}] $high]
    incr index
}
foreach item $heads {
    lassign $item k side y net
    lappend at($side,$net) $k
    incr count($net)
}
proc gap_x {k} {
    global centres columns gap
    set w [lindex $columns $k 1]
    if {$k + 1 >= [llength $columns]} { return [expr {[lindex $centres $k] + $w / 2.0 + $gap / 2.0}] }
    return [expr {([lindex $centres $k] + $w / 2.0 + [lindex $centres [expr {$k + 1}]] - [lindex $columns [expr {$k + 1}] 1] / 2.0) / 2.0}]
}
set tracks(bottom) {}
set tracks(top) {}
foreach item $heads {
    lassign $item k side y net
    if {$net eq "vss"} {
        set kind($k,$side) [expr {$side eq "bottom" ? "tie" : "drop"}]
    } elseif {$count($net) == 1} {
        set kind($k,$side) pad
    } elseif {$count($net) == 2 && [llength $at($side,$net)] == 2
              && abs([lindex $at($side,$net) 0] - [lindex $at($side,$net) 1]) == 1} {
        set kind($k,$side) strap
    } elseif {![info exists at([expr {$side eq "bottom" ? "top" : "bottom"}],$net)]} {
        set kind($k,$side) track
        if {[lsearch $tracks($side) $net] < 0} { lappend tracks($side) $net }
    } else {
        error "$net has heads at the top and the bottom, which this body does not wire"
    }
}
set ytie [expr {-$pad_row - 0.8 - [llength $tracks(bottom)] * $track - 0.4}]

proc pad {net x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
    cut via1 $x $y
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    box [snap $x] [snap $y] [snap $x] [snap $y]
    label $net c metal2
}

# WIRING
set strapped {}
set drops {}
foreach item $heads {
    lassign $item k side y net
    set xc [lindex $centres $k]
    switch $kind($k,$side) {
        strap {
            set other [lindex $at($side,$net) 1]
            if {$other == $k} { continue }
            strap $xc [lindex $centres $other] $y
            lappend strapped [expr {min($k, $other)}]
        }
        tie { stub $xc $y $ytie }
        drop {
            # A vss head at the top drops to the tie in a gap beside it: a
            # dummy on the side away from its group, a resistor on the side
            # of its neighbouring dummy.
            set name [lindex $columns $k 0]
            set left [expr {$k == 0 ? "dummy" : [lindex $columns [expr {$k - 1}] 0]}]
            set right [expr {$k + 1 == $ncolumns ? "dummy" : [lindex $columns [expr {$k + 1}] 0]}]
            if {$name eq "dummy"} {
                set g [expr {$right ne "dummy" ? $k - 1 : $k}]
            } elseif {$left eq "dummy"} {
                set g [expr {$k - 1}]
            } elseif {$right eq "dummy"} {
                set g $k
            } else {
                error "no free gap for vss beside $name"
            }
            set xdrop [expr {$g < 0 ? [lindex $centres 0] - [lindex $columns 0 1] / 2.0 - $gap / 2.0 : [gap_x $g]}]
            lappend drops $g
            strap $xc $xdrop $y
            stub $xdrop $y $ytie
        }
        track {
            set index [lsearch $tracks($side) $net]
            if {$side eq "bottom"} {
                set yt [expr {-$pad_row - 0.8 - $index * $track}]
            } else {
                # A top track runs just above its own columns, so that a short
                # resistor (Rz) does not reach the roof through a long stub,
                # whose metal1 would add tens of ohms that extraction drops.
                set ytops {}
                foreach c $at(top,$net) { lappend ytops $ytop($c) }
                set yt [expr {[tcl::mathfunc::max {*}$ytops] + $pad_row + 0.8 + $index * $track}]
            }
            stub $xc $y $yt
            cut via1 $xc $yt
            lappend span($net) $xc
            set trackat($net) $yt
        }
        pad {
            set yp [expr {$side eq "bottom" ? -$pad_row : $ytop($k) + $pad_row}]
            stub $xc $y $yp
            pad $net $xc $yp
        }
    }
}
foreach g $drops {
    if {[lsearch $strapped $g] >= 0} { error "gap $g holds both a strap and a vss drop" }
}
foreach net [concat $tracks(bottom) $tracks(top)] {
    set xs [lsort -real $span($net)]
    set yt $trackat($net)
    rect metal2 [expr {[lindex $xs 0] - 0.15}] [expr {$yt - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$yt + 0.15}]
    box [snap [lindex $xs 0]] [snap $yt] [snap [lindex $xs 0]] [snap $yt]
    label $net c metal2
}

# SUBSTRATE TIE
set x1 [expr {-$gap - 0.5}]
set x2 [expr {$xmax + $gap + 0.8}]
rect psd $x1 [expr {$ytie - 0.25}] $x2 [expr {$ytie + 0.25}]
rect psc [expr {$x1 + 0.15}] [expr {$ytie - 0.08}] [expr {$x2 - 0.15}] [expr {$ytie + 0.08}]
rect metal1 [expr {$x1 + 0.1}] [expr {$ytie - 0.15}] [expr {$x2 - 0.1}] [expr {$ytie + 0.15}]
box [snap [expr {$x1 + 0.3}]] [snap $ytie] [snap [expr {$x1 + 0.3}]] [snap $ytie]
label vss c metal1

# OUTPUT
select top cell
set ll [box values]
flatten $cell
load $cell
select top cell
move origin [lindex $ll 0] [lindex $ll 1]
puts "CELL $cell [box values]"
save $cell
gds write $cell.gds
quit -noprompt
