source [file join [file dirname [info script]] bank_netlist.tcl]

# UNITS
# Every capacitor is repeated from the unit of bit 0. Top plates face the
# virtual ground, so the bottom plates (port top) form one metal5 sheet.
lassign $caps(C0) plate sheet unit length
foreach name [array names caps] {
    lassign $caps($name) net bottom width height
    if {$width != $unit || $height != $unit || $bottom ne $sheet} { error "$name is no unit of C0" }
}
set groups [list [list [lindex $caps(CF) 0] [lindex $caps(CF) 4]]]
for {set bit 0} {$bit < 5} {incr bit} { lappend groups [list [lindex $caps(C$bit) 0] [lindex $caps(C$bit) 4]] }
set total 0
foreach group $groups { incr total [lindex $group 1] }
set columns [expr {int(ceil(double($total) / $rows)) | 1}]

# GEOMETRY (um)
set gap 1.3          ;# MIM to MIM, so that top plates of two nets clear TM1.b
set ringgap 1.9      ;# MIM to dummy ring, room for the metal5 split (M5.f)
set margin 0.6       ;# metal5 around a MIM
set outer 2.2        ;# metal5 beyond the dummy ring, for the plate ties
set stub 1.64        ;# TM1 from a plate into its channel
set drop 1.31        ;# MIM edge to the TopVia1 centre of a stub
set track 1.2        ;# metal3 track pitch, wide to keep the bits apart
set bus 0.6          ;# metal4 column pitch right of the array
set pitch [expr {$unit + $gap}]

proc snap {v} {expr {round($v * 200.0) / 200.0}}
proc rect {layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}
proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# COMMON CENTROID
# Slots are taken from the centre column out. Each bit takes a slot and
# its reflection through the centre, so every bit's centroid is the
# array's own. Within a column pair the slots alternate between rows that
# face each other and rows that face the ring, so the larger bits carry
# both edge conditions in equal numbers. Bit 0 alone sits next to the
# centre and its reflection goes to the fixed part. A slot left over lies
# on the edge and stays empty.
set half [expr {$rows / 2}]
set slots {}
for {set c 0} {$c < $columns} {incr c} {
    for {set r 0} {$r < $rows} {incr r} {
        set rank [expr {$r < $half ? $half - 1 - $r : $r}]
        lappend slots [list $c $r [expr {abs($c - ($columns - 1) / 2.0)}] $rank]
    }
}
set slots [lsort -integer -index 3 $slots]
set slots [lsort -integer -index 0 $slots]
set slots [lsort -real -index 2 $slots]
array set owner {}
proc mirror {c r} {
    global columns rows
    return [list [expr {$columns - 1 - $c}] [expr {$rows - 1 - $r}]]
}
proc take {net count} {
    global slots owner
    set taken 0
    foreach slot $slots {
        if {$taken >= $count} { break }
        lassign $slot c r
        if {[info exists owner($c,$r)]} { continue }
        lassign [mirror $c $r] mc mr
        if {$count - $taken > 1 && [info exists owner($mc,$mr)]} { continue }
        set owner($c,$r) $net
        incr taken
        if {$taken < $count} {
            set owner($mc,$mr) $net
            incr taken
        }
    }
    if {$taken < $count} { error "no room for $net" }
}
lassign [lindex $slots 0] c r
lassign [mirror $c $r] mc mr
set owner($c,$r) [lindex $groups 1 0]
set owner($mc,$mr) [lindex $groups 0 0]
for {set bit 1} {$bit < 5} {incr bit} { take {*}[lindex $groups [expr {$bit + 1}]] }
take [lindex $groups 0 0] [expr {[lindex $groups 0 1] - 1}]
for {set c 0} {$c < $columns} {incr c} {
    for {set r 0} {$r < $rows} {incr r} {
        if {[info exists owner($c,$r)]} { continue }
        if {$c > 0 && $r > 0 && $c < $columns - 1 && $r < $rows - 1} { error "empty slot $c,$r inside the array" }
        set owner($c,$r) {}
    }
}
puts "ARRAY $columns x $rows"
for {set r [expr {$rows - 1}]} {$r >= 0} {incr r -1} {
    set line {}
    for {set c 0} {$c < $columns} {incr c} { lappend line [expr {$owner($c,$r) eq "" ? "--" : $owner($c,$r)}] }
    puts "ARRAY $line"
}

# CHANNELS
# Rows pair up about a channel: the lower row's plates reach up into it
# and the upper row's down, each from its own side of the unit. A stub
# drops through metal5 and a metal4 riser to its net's metal3 track. The
# channel holds no sheet, so every unit carries the same stub.
# The fixed part's net takes the outer track on both sides of a channel,
# so the bits' tracks are screened from the sheet edges.
set nets [lsort -unique [lmap group $groups {lindex $group 0}]]
set fixed [lindex $groups 0 0]
set y 0.0
for {set r 0} {$r < $rows} {incr r} {
    set rowy($r) $y
    if {$r % 2 == 0} {
        set used {}
        for {set c 0} {$c < $columns} {incr c} {
            foreach k [list $r [expr {$r + 1}]] {
                if {$owner($c,$k) ne "" && [lsearch $used $owner($c,$k)] < 0} { lappend used $owner($c,$k) }
            }
        }
        set channel($r) [lsort $used]
        set order [lsearch -all -inline -not $channel($r) $fixed]
        if {[lsearch $channel($r) $fixed] >= 0} { set order [list $fixed {*}$order $fixed] }
        set base [expr {$y + $unit + $drop + 0.31 + 0.6}]
        foreach net $order {
            if {![info exists tracky($r,$net,low)]} { set tracky($r,$net,low) $base }
            set tracky($r,$net,high) $base
            set base [expr {$base + $track}]
        }
        set y [expr {$base - $track + 0.6 + 0.31 + $drop}]
    } else {
        set y [expr {$y + $unit + $gap}]
    }
}
set rowy(-1) [expr {-$unit - $ringgap}]
set rowy($rows) [expr {$y - $gap + $ringgap}]
set colx(-1) [expr {-$unit - $ringgap}]
for {set c 0} {$c < $columns} {incr c} { set colx($c) [expr {$c * $pitch}] }
set colx($columns) [expr {$colx([expr {$columns - 1}]) + $unit + $ringgap}]

load ${cell}_draw

# UNIT CELLS
for {set c -1} {$c <= $columns} {incr c} {
    for {set r -1} {$r <= $rows} {incr r} {
        set ring [expr {$c < 0 || $r < 0 || $c == $columns || $r == $rows}]
        if {!$ring && $owner($c,$r) eq ""} { continue }
        set x $colx($c)
        set y $rowy($r)
        rect mimcap $x $y [expr {$x + $unit}] [expr {$y + $unit}]
        rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $unit - 0.2}] [expr {$y + $unit - 0.2}]
    }
}

# METAL5
# Row pairs between channels share a sheet, joined at the left end of each
# channel. The dummy ring has a band of its own on vss, so an edge unit's
# plate couples to the ring and not to the output plate.
set x1 [expr {-$margin}]
set x2 [expr {$colx([expr {$columns - 1}]) + $unit + $margin}]
for {set r 0} {$r < $rows} {incr r} {
    if {$r % 2} { continue }
    set y1 [expr {$r == 0 ? -$margin : $rowy([expr {$r - 1}]) - $margin}]
    set y2 [expr {$rowy($r) + $unit + $margin}]
    rect metal5 $x1 $y1 $x2 $y2
    rect metal5 $x1 $y2 [expr {$x1 + 1.0}] [expr {$rowy([expr {$r + 1}]) - $margin}]
}
rect metal5 $x1 [expr {$rowy([expr {$rows - 1}]) - $margin}] $x2 [expr {$rowy([expr {$rows - 1}]) + $unit + $margin}]
box [snap [expr {$x1 + 0.3}]] [snap [expr {$rowy(0) + 1.0}]] [snap [expr {$x1 + 0.3}]] [snap [expr {$rowy(0) + 1.0}]]
label $sheet c metal5

set left [expr {$colx(-1) - $outer}]
set right [expr {$colx($columns) + $unit + $outer}]
set bottom [expr {$rowy(-1) - $outer}]
set top [expr {$rowy($rows) + $unit + $outer}]
set inner [expr {$unit + $margin}]
rect metal5 $left $bottom $right [expr {$rowy(-1) + $inner}]
rect metal5 $left [expr {$rowy($rows) - $margin}] $right $top
rect metal5 $left $bottom [expr {$colx(-1) + $inner}] $top
rect metal5 [expr {$colx($columns) - $margin}] $bottom $right $top

# DUMMY TIES
# Each ring plate reaches out to a TopVia1 on the band, so the ring
# devices are shorted.
proc tie {x1 y1 x2 y2 vx vy} {
    rect metal6 $x1 $y1 $x2 $y2
    square via5 $vx $vy 0.62
}
for {set c -1} {$c <= $columns} {incr c} {
    for {set r -1} {$r <= $rows} {incr r} {
        set x $colx($c)
        set y $rowy($r)
        set xm [expr {$x + $unit / 2.0}]
        set ym [expr {$y + $unit / 2.0}]
        set h [expr {$stub / 2.0}]
        if {$r == -1} {
            tie [expr {$xm - $h}] [expr {$y - $outer}] [expr {$xm + $h}] [expr {$y + 0.2}] $xm [expr {$y - 1.51}]
        } elseif {$r == $rows} {
            tie [expr {$xm - $h}] [expr {$y + $unit - 0.2}] [expr {$xm + $h}] [expr {$y + $unit + $outer}] $xm [expr {$y + $unit + 1.51}]
        } elseif {$c == -1} {
            tie [expr {$x - $outer}] [expr {$ym - $h}] [expr {$x + 0.2}] [expr {$ym + $h}] [expr {$x - 1.51}] $ym
        } elseif {$c == $columns} {
            tie [expr {$x + $unit - 0.2}] [expr {$ym - $h}] [expr {$x + $unit + $outer}] [expr {$ym + $h}] [expr {$x + $unit + 1.51}] $ym
        }
    }
}

# STUBS AND TRACKS
set busx0 [expr {$right + 1.5}]
proc busx {net} {
    global busx0 bus nets
    return [expr {$busx0 + [lsearch $nets $net] * $bus}]
}
for {set r 0} {$r < $rows} {incr r 2} {
    foreach net $channel($r) { set span($net) {} }
    for {set c 0} {$c < $columns} {incr c} {
        set x $colx($c)
        foreach k [list $r [expr {$r + 1}]] {
            set net $owner($c,$k)
            if {$net eq ""} { continue }
            set yt $tracky($r,$net,[expr {$k == $r ? "low" : "high"}])
            if {$k == $r} {
                set xs [expr {$x + 0.2 + $stub / 2.0}]
                set yv [expr {$rowy($k) + $unit + $drop}]
                rect metal6 [expr {$xs - $stub / 2.0}] [expr {$rowy($k) + $unit - 0.2}] [expr {$xs + $stub / 2.0}] [expr {$yv + 0.63}]
            } else {
                set xs [expr {$x + $unit - 0.2 - $stub / 2.0}]
                set yv [expr {$rowy($k) - $drop}]
                rect metal6 [expr {$xs - $stub / 2.0}] [expr {$yv - 0.63}] [expr {$xs + $stub / 2.0}] [expr {$rowy($k) + 0.2}]
            }
            square via5 $xs $yv 0.62
            set xr [expr {$xs + 0.6}]
            rect metal5 [expr {$xs - 0.31}] [expr {$yv - 0.31}] [expr {$xr + 0.2}] [expr {$yv + 0.31}]
            square via4 $xr $yv 0.2
            rect metal4 [expr {$xr - 0.15}] [expr {min($yv, $yt) - 0.15}] [expr {$xr + 0.15}] [expr {max($yv, $yt) + 0.15}]
            square via3 $xr $yt 0.2
            lappend span($net) $xr
        }
    }
    foreach net $channel($r) {
        set xs [lsort -real $span($net)]
        foreach yt [lsort -unique [list $tracky($r,$net,low) $tracky($r,$net,high)]] {
            rect metal3 [expr {[lindex $xs 0] - 0.15}] [expr {$yt - 0.15}] [expr {[busx $net] + 0.15}] [expr {$yt + 0.15}]
            square via3 [busx $net] $yt 0.2
            lappend busspan($net) $yt
        }
    }
}

# SWITCHES
# The switch rows are their own cell, drawn first. They stand right of the
# bus. Each bus column, and the ring band for vss, reaches the switch
# cell's metal3 column of its net by a metal5 run at the height of that
# column's label.
gds read ../${cell}_switches.gds
load ${cell}_switches
select top cell
lassign [box values] sx1 sy1 sx2 sy2
select area nwell
lassign [select bbox] wx1 wy1 wx2 wy2
select clear

set switchx [expr {[busx [lindex $nets end]] + 1.5}]
set switchy [expr {($bottom + $top) / 2.0 - ($sy2 - $sy1) / 2.0}]
# Flattening would prefix the switch cell's labels with its instance name,
# so they are taken off and the ports labelled again in the bank.
set ports {bot b0 b1 b2 b3 b4 vdd vss}
foreach net [lsort -unique [concat $nets $ports]] {
    load ${cell}_switches
    findlabel $net
    lassign [box values] lx ly
    set port($net) [list [expr {$lx - $sx1 + $switchx}] [expr {$ly - $sy1 + $switchy}]]
}
select top cell
erase labels
load ${cell}_draw
box [snap $switchx] [snap $switchy] [snap $switchx] [snap $switchy]
getcell ${cell}_switches

proc land {x y xl} {
    rect metal5 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$xl + 0.75}] [expr {$y + 0.15}]
    square via4 [expr {$xl + 0.6}] $y 0.2
    rect metal4 [expr {$xl - 0.15}] [expr {$y - 0.15}] [expr {$xl + 0.75}] [expr {$y + 0.15}]
    square via3 $xl $y 0.2
}
foreach net $nets {
    lassign $port($net) xl yl
    set xb [busx $net]
    lappend busspan($net) $yl
    square via4 $xb $yl 0.2
    land $xb $yl $xl
    set ys [lsort -real $busspan($net)]
    rect metal4 [expr {$xb - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$xb + 0.15}] [expr {[lindex $ys end] + 0.15}]
}
lassign $port(vss) xl yl
land [expr {$right - 1.0}] $yl $xl

# substrate ties up both sides of the NMOS rows (LU.b)
set tietop [expr {$wy1 - $sy1 + $switchy - 1.0}]
foreach x [list [expr {$switchx + 0.3}] [expr {$switchx + $sx2 - $sx1 - 0.8}]] {
    rect psd $x $switchy [expr {$x + 0.5}] $tietop
    rect psc [expr {$x + 0.17}] [expr {$switchy + 0.2}] [expr {$x + 0.33}] [expr {$tietop - 0.2}]
    rect metal1 [expr {$x + 0.1}] $switchy [expr {$x + 0.4}] $tietop
}

# OUTPUT
select top cell
set ll [box values]
flatten $cell
load $cell
foreach net $ports {
    lassign $port($net) xl yl
    box [snap $xl] [snap $yl] [snap $xl] [snap $yl]
    label $net c metal3
}
select top cell
move origin [lindex $ll 0] [lindex $ll 1]
puts "CELL $cell [box values]"
save $cell
gds write $cell.gds
quit -noprompt
