# StrongARM comparator with its clock inverter and output inverters.
# Rows of kit transistors, PMOS above and NMOS below, with horizontal
# metal2 tracks between the rows and metal3 columns on the left side.
# Sources and drains drop to the channel below their row, gates rise to
# the channel above it.

set cell strongarm

# FLOORPLAN
# A row is a model and a list of devices {name width-per-finger stripe-nets gate}.
# Stripes run left to right, so the number of fingers is one less than the
# stripe count. Dummies have every terminal on the supply.
set rows {
    {pmos {
        {MPCK  2 {clkb vdd clkb} clk}
        {MT1   2 {tail vdd tail vdd tail} clkb}
        {MOP1  1 {outp vdd outp} dp}
        {MOP2  1 {outn vdd outn} dn}
    }}
    {pmos {
        {DP1   2 {vdd vdd} vdd}
        {MI1a  2 {xp tail} inp}
        {MI2a  2 {xn tail} inn}
        {MI2b  2 {tail xn} inn}
        {MI1b  2 {tail xp} inp}
        {DP2   2 {vdd vdd} vdd}
    }}
    {pmos {
        {DP3   2 {vdd vdd} vdd}
        {MI2c  2 {xn tail} inn}
        {MI1c  2 {xp tail} inp}
        {MI1d  2 {tail xp} inp}
        {MI2d  2 {tail xn} inn}
        {DP4   2 {vdd vdd} vdd}
    }}
    {pmos {
        {DP5   2 {vdd vdd} vdd}
        {MLP1a 2 {dp xp} dn}
        {MLP2a 2 {dn xn} dp}
        {MLP2b 2 {xn dn} dp}
        {MLP1b 2 {xp dp} dn}
        {DP6   2 {vdd vdd} vdd}
    }}
    {nmos {
        {MS1   1 {xp vss} clkb}
        {MS3   1 {dp vss} clkb}
        {MLN1a 1 {dp vss} dn}
        {MLN2a 1 {dn vss} dp}
        {MLN2b 1 {vss dn} dp}
        {MLN1b 1 {vss dp} dn}
        {MS4   1 {vss dn} clkb}
        {MS2   1 {vss xn} clkb}
    }}
    {nmos {
        {MNCK  1 {clkb vss clkb} clk}
        {MON1  0.5 {outp vss outp} dp}
        {MON2  0.5 {outn vss outn} dn}
    }}
}
set ports {vdd vss clk inp inn outp outn}
set lower_tie 1      ;# a second n-well tie under the last PMOS row

# GEOMETRY (um)
set finger 0.51      ;# stripe pitch of the kit generator at l = 0.13
set gap 0.4          ;# diffusion to diffusion between devices
set track 0.55       ;# metal2 track pitch
set column 0.6       ;# metal3 column pitch

proc snap {v} {expr {round($v * 200.0) / 200.0}}
proc rect {layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

load ${cell}_draw
box 0 0 0 0

# TRACKS PER CHANNEL
# Channel c lies above row c. Its upper tracks take the sources and drains
# of row c-1, its lower tracks the gates of row c, so stubs never cross.
set nrows [llength $rows]
for {set c 0} {$c <= $nrows} {incr c} { set tracks($c) {} }
for {set r 0} {$r < $nrows} {incr r} {
    foreach device [lindex $rows $r 1] {
        lassign $device name width stripes gate
        foreach net $stripes {
            if {[lsearch $tracks([expr {$r + 1}]) "sd $net"] < 0} { lappend tracks([expr {$r + 1}]) "sd $net" }
        }
    }
}
for {set r 0} {$r < $nrows} {incr r} {
    foreach device [lindex $rows $r 1] {
        set gate [lindex $device 3]
        if {[lsearch $tracks($r) "g $gate"] < 0} { lappend tracks($r) "g $gate" }
    }
}
set tracks(0) [linsert $tracks(0) 0 {rail vdd}]
lappend tracks($nrows) {rail vss}

# The n-well ends below the source and drain tracks of the last PMOS row.
# The lower tie keeps every PMOS within 20 um of a tie (LU.a) in a tall cell.
set lastp 0
for {set r 0} {$r < $nrows} {incr r} { if {[lindex $rows $r 0] eq "pmos"} { set lastp [expr {$r + 1}] } }
set nsd 0
foreach entry $tracks($lastp) { if {[lindex $entry 0] eq "sd"} { incr nsd } }
if {$lower_tie} { set tracks($lastp) [linsert $tracks($lastp) $nsd {rail vdd}] }

# VERTICAL PLAN
set y 0.0
for {set c 0} {$c <= $nrows} {incr c} {
    set ty($c) {}
    foreach entry $tracks($c) {
        set rail [expr {[lindex $entry 0] eq "rail"}]
        if {$rail && $y < 0} { set y [expr {$y - 0.15}] }
        lappend ty($c) $y
        if {$rail && $c == $lastp} { set ywell [expr {$y - 0.55}] }
        if {!$lower_tie && $c == $lastp && [llength $ty($c)] == $nsd} { set ywell [expr {$y - 0.4}] }
        set y [expr {$y - $track - 0.15 * $rail}]
    }
    if {$c < $nrows} {
        set rowtop($c) [expr {$y + $track - 0.7}]
        set wmax 0
        foreach device [lindex $rows $c 1] { set wmax [expr {max($wmax, [lindex $device 1])}] }
        set y [expr {$rowtop($c) - $wmax - 0.45}]
    }
}

# COLUMNS
# Every port and every net with more than one track gets a metal3 column.
foreach c [array names tracks] {
    foreach entry $tracks($c) { lappend count([lindex $entry 1]) $c }
}
set columns $ports
foreach net [lsort [array names count]] {
    if {[llength $count($net)] > 1 && [lsearch $columns $net] < 0} { lappend columns $net }
}
set x0 [expr {0.45 + [llength $columns] * $column + 0.3}]

# DEVICES
array set stubs {}
set xmax 0
for {set r 0} {$r < $nrows} {incr r} {
    lassign [lindex $rows $r] model devices
    set x $x0
    foreach device $devices {
        lassign $device name width stripes gate
        set nf [expr {[llength $stripes] - 1}]
        set xc [expr {$x + 0.15 + $nf * $finger / 2.0}]
        set yc [expr {$rowtop($r) + 0.095 - $width / 2.0}]
        box 0 0 0 0
        magic::gencell sg13g2::sg13_lv_$model $name w $width l 0.13 nf $nf guard 0 \
            botc 0 viasrc 0 viadrn 0 viagate 0 doports 0
        set def [instance list celldef $name]
        load $def
        select top cell
        lassign [box values] bx by
        load ${cell}_draw
        select cell $name
        move to [snap [expr {$xc + $bx}]] [snap [expr {$yc + $by}]]
        select clear

        # stripes go down, gates go up
        set bottom [expr {$rowtop($r) - $width + 0.07}]
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$xc + ($k - $nf / 2.0) * $finger}]
            lappend stubs([expr {$r + 1}],sd,[lindex $stripes $k]) [list $xs $bottom]
        }
        for {set k 0} {$k < $nf} {incr k} {
            set xg [expr {$xc + ($k - ($nf - 1) / 2.0) * $finger}]
            lappend stubs($r,g,$gate) [list $xg [expr {$rowtop($r) + 0.22}]]
        }
        set x [expr {$x + 0.3 + $nf * $finger + $gap}]
    }
    set xmax [expr {max($xmax, $x - $gap)}]
}
set xright [expr {$xmax + 0.45}]

# WIRING
foreach c [lsort -integer [array names tracks]] {
    foreach entry $tracks($c) yt $ty($c) {
        lassign $entry kind net
        set xs {}
        if {$kind eq "rail"} {
            if {$net eq "vdd"} { set diff nsd; set cont nsc } else { set diff psd; set cont psc }
            rect $diff 0.3 [expr {$yt - 0.25}] [expr {$xright - 0.3}] [expr {$yt + 0.25}]
            rect $cont 0.45 [expr {$yt - 0.08}] [expr {$xright - 0.45}] [expr {$yt + 0.08}]
            rect metal1 0.4 [expr {$yt - 0.15}] [expr {$xright - 0.4}] [expr {$yt + 0.15}]
            for {set xv $x0} {$xv < $xright - 0.5} {set xv [expr {$xv + 1.5}]} {
                rect via1 $xv [expr {$yt - 0.1}] [expr {$xv + 0.2}] [expr {$yt + 0.1}]
                lappend xs [expr {$xv + 0.1}]
            }
        } else {
            foreach stub $stubs($c,$kind,$net) {
                lassign $stub xs0 ys
                if {$kind eq "sd"} {
                    rect metal1 [expr {$xs0 - 0.13}] [expr {$yt - 0.15}] [expr {$xs0 + 0.13}] $ys
                } else {
                    rect metal1 [expr {$xs0 - 0.13}] $ys [expr {$xs0 + 0.13}] [expr {$yt + 0.15}]
                }
                rect via1 [expr {$xs0 - 0.1}] [expr {$yt - 0.1}] [expr {$xs0 + 0.1}] [expr {$yt + 0.1}]
                lappend xs $xs0
            }
        }
        set ci [lsearch $columns $net]
        if {$ci >= 0} {
            set xcol [expr {0.45 + $ci * $column + 0.15}]
            lappend xs $xcol
            rect via2 [expr {$xcol - 0.1}] [expr {$yt - 0.1}] [expr {$xcol + 0.1}] [expr {$yt + 0.1}]
            lappend colspan($net) $yt
        }
        set xs [lsort -real $xs]
        rect metal2 [expr {[lindex $xs 0] - 0.15}] [expr {$yt - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$yt + 0.15}]
    }
}

foreach net $columns {
    set ci [lsearch $columns $net]
    set xcol [expr {0.45 + $ci * $column + 0.15}]
    set ys [lsort -real $colspan($net)]
    set top [expr {max([lindex $ys end] + 0.15, [lindex $ys 0] + 0.45)}]
    rect metal3 [expr {$xcol - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$xcol + 0.15}] $top
    if {[lsearch $ports $net] >= 0} {
        box [snap [expr {$xcol - 0.1}]] [snap [expr {[lindex $ys end] - 0.1}]] [snap [expr {$xcol + 0.1}]] [snap [expr {[lindex $ys end] + 0.1}]]
        label $net c metal3
    }
}

# WELL
rect nwell 0 $ywell $xright 0.55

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
