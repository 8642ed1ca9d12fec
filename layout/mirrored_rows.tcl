# GEOMETRY (um)
set gap 0.4          ;# diffusion to diffusion between devices
set track 0.55       ;# metal2 track pitch
set column 0.6       ;# metal3 column pitch
set well_gap 1.8     ;# between n-wells on different nets

# OPTIONS
# A device may carry its gate length as a fifth field (default 0.13).
# wells lists {first-row net} for each n-well from the top; a row past
# the first of a well gets that net's tie above it. substrate_tie adds a
# vss tie under the wells for tall NMOS rows (LU.b).
foreach {name value} {wells {0 vdd} more_columns {} guard_ring 0 substrate_tie 0} {
    if {![info exists $name]} { set $name $value }
}
proc gate_length {device} {
    if {[llength $device] > 4} { return [lindex $device 4] }
    return 0.13
}
proc pitch {device} { expr {[gate_length $device] + 0.38} }

proc snap {v} {expr {round($v * 200.0) / 200.0}}
proc rect {layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}
proc cut {layer x y} { rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
proc strip {layer x1 x2 y} { rect $layer $x1 [expr {$y - 0.12}] $x2 [expr {$y + 0.12}] }
foreach {a b} $twins { set twin($a) $b; set twin($b) $a }
proc twin {net} {
    global twin
    if {[info exists twin($net)]} { return $twin($net) }
    return $net
}

# MIRRORED ROWS
# The right half of a row is the left half reflected, with each net swapped
# for its twin, so both nets of a pair see the same wiring. A 1 mV decision
# leaves no room for a wiring imbalance.
set nrows [llength $rows]
set placed {}
for {set r 0} {$r < $nrows} {incr r} {
    lassign [lindex $rows $r] model centre left
    set right {}
    foreach device [lreverse $left] {
        lassign $device name width stripes gate
        set nets {}
        foreach net [lreverse $stripes] { lappend nets [twin $net] }
        lappend right [list ${name}_m $width $nets [twin $gate] {*}[lrange $device 4 end]]
    }
    set devices $left
    if {[llength $centre]} { lappend devices $centre }
    lappend placed [concat $devices $right]
}

# HORIZONTAL PLAN
# Rows are centred on x = 0. Stubs left of the centre belong to the left
# half-tracks, stubs on it to full tracks of nets that are their own twin.
set rowwidth {}
set widest 0
foreach devices $placed {
    set w [expr {-$gap}]
    foreach device $devices {
        set w [expr {$w + 0.3 + ([llength [lindex $device 2]] - 1) * [pitch $device] + $gap}]
    }
    lappend rowwidth $w
    set widest [expr {max($widest, $w)}]
}

array set stubs {}
for {set r 0} {$r < $nrows} {incr r} {
    set x [expr {-[lindex $rowwidth $r] / 2.0}]
    foreach device [lindex $placed $r] {
        lassign $device name width stripes gate
        set nf [expr {[llength $stripes] - 1}]
        set finger [pitch $device]
        set xc [expr {$x + 0.15 + $nf * $finger / 2.0}]
        lappend centres($r) $xc
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [snap [expr {$xc + ($k - $nf / 2.0) * $finger}]]
            lappend stubs([expr {$r + 1}],sd,[lindex $stripes $k]) [list $xs $r $width]
        }
        for {set k 0} {$k < $nf} {incr k} {
            set xg [snap [expr {$xc + ($k - ($nf - 1) / 2.0) * $finger}]]
            lappend stubs($r,g,$gate) [list $xg $r $width]
        }
        set x [expr {$x + 0.3 + $nf * $finger + $gap}]
    }
}

# TRACK SLOTS
# Sources and drains drop to the channel below their row and gates rise to
# the one above. Channel c lies above row c: first the sources and drains
# of row c-1, then the gates of row c, so stubs from above and below never
# meet. A slot holds net A on the left and A's twin on the right, or one
# full track for a net that is its own twin.
for {set c 0} {$c <= $nrows} {incr c} { set slots($c) {} }
foreach key [lsort -dictionary [array names stubs]] {
    lassign [split $key ,] c kind net
    foreach stub $stubs($key) {
        set here [expr {[lindex $stub 0] <= 0 || [twin $net] eq $net}]
        if {$here && [lsearch $slots($c) [list $kind $net]] < 0} {
            lappend slots($c) [list $kind $net]
        }
    }
}
for {set c 0} {$c <= $nrows} {incr c} {
    set slots($c) [concat [lsearch -all -inline -index 0 $slots($c) sd] \
        [lsearch -all -inline -index 0 $slots($c) g]]
}
set slots(0) [linsert $slots(0) 0 [list rail [lindex $wells 1]]]
lappend slots($nrows) {rail vss}

# The n-well ends below the source and drain tracks of the last PMOS row.
# The lower tie keeps every PMOS within 20 um of a tie (LU.a) in a tall cell.
set lastp 0
for {set r 0} {$r < $nrows} {incr r} { if {[lindex $rows $r 0] eq "pmos"} { set lastp [expr {$r + 1}] } }
set nsd [llength [lsearch -all -index 0 $slots($lastp) sd]]
if {$lower_tie} { set slots($lastp) [linsert $slots($lastp) $nsd [list rail [lindex $wells end]]] }
if {$substrate_tie} { set slots($lastp) [linsert $slots($lastp) [expr {$nsd + $lower_tie}] {tie vss}] }
foreach {first net} [lrange $wells 2 end] {
    set n [llength [lsearch -all -index 0 $slots($first) sd]]
    set slots($first) [linsert $slots($first) $n [list well $net]]
}

# VERTICAL PLAN
set y 0.0
set welltops {0.55}
set wellbottoms {}
for {set c 0} {$c <= $nrows} {incr c} {
    set ty($c) {}
    foreach slot $slots($c) {
        set rail [expr {[lindex $slot 0] in {rail well tie}}]
        if {[lindex $slot 0] eq "tie"} { set y [expr {$y - 0.5}] }
        if {[lindex $slot 0] eq "well"} {
            lappend wellbottoms [expr {$y + $track - 0.4}]
            set y [expr {$y + $track - 0.4 - $well_gap - 0.55}]
            lappend welltops [expr {$y + 0.55}]
        } elseif {$rail && $y < 0} { set y [expr {$y - 0.15}] }
        lappend ty($c) $y
        if {[lindex $slot 0] eq "rail" && $c == $lastp} { set ywell [expr {$y - 0.55}] }
        if {!$lower_tie && $c == $lastp && [llength $ty($c)] == $nsd} { set ywell [expr {$y - 0.4}] }
        set y [expr {$y - $track - 0.15 * $rail}]
    }
    if {$c < $nrows} {
        set rowtop($c) [expr {$y + $track - 0.7}]
        set wmax 0
        foreach device [lindex $placed $c] { set wmax [expr {max($wmax, [lindex $device 1])}] }
        set y [expr {$rowtop($c) - $wmax - 0.45}]
    }
}

# COLUMNS
# A net gets a column on each side where it has half-tracks in more than
# one slot, where it is a port, or where its two halves must be bridged.
# Columns run over the rows next to the centre line, and the right ones
# mirror the left ones.
foreach c [array names slots] {
    foreach slot $slots($c) { lappend uses([lindex $slot 1]) $c }
}
set leftcolumns {}
foreach net [concat $order $ports [lsort [array names uses]]] {
    if {[lsearch $leftcolumns $net] >= 0 || ![info exists uses($net)]} { continue }
    if {[llength $uses($net)] > 1 || [lsearch $ports $net] >= 0 || [info exists uses([twin $net])]
            || [lsearch $more_columns $net] >= 0} {
        lappend leftcolumns $net
    }
}
set xedge [expr {max($widest / 2.0, [llength $leftcolumns] * $column + 0.3) + 0.45}]
proc column_x {net side} {
    global leftcolumns column
    if {$side eq "left"} {
        set i [lsearch $leftcolumns $net]
        if {$i < 0} { return {} }
        return [expr {-0.45 - $i * $column}]
    }
    set i [lsearch $leftcolumns [twin $net]]
    if {$i < 0} { return {} }
    return [expr {0.45 + $i * $column}]
}

load ${cell}_draw

# DEVICES
for {set r 0} {$r < $nrows} {incr r} {
    lassign [lindex $rows $r] model
    foreach device [lindex $placed $r] xc $centres($r) {
        lassign $device name width stripes gate
        set nf [expr {[llength $stripes] - 1}]
        set yc [expr {$rowtop($r) + 0.095 - $width / 2.0}]
        box 0 0 0 0
        magic::gencell sg13g2::sg13_lv_$model $name w $width l [gate_length $device] nf $nf guard 0 \
            botc 0 viasrc 0 viadrn 0 viagate 0 doports 0
        set def [instance list celldef $name]
        load $def
        select top cell
        lassign [box values] bx by
        load ${cell}_draw
        select cell $name
        move to [snap [expr {$xc + $bx}]] [snap [expr {$yc + $by}]]
        select clear
    }
}

# TRACKS
proc track {net sides xs yt} {
    global colspan
    foreach side $sides {
        set xcol [column_x $net $side]
        if {$xcol eq ""} { continue }
        lappend xs $xcol
        cut via2 $xcol $yt
        lappend colspan($net,$side) $yt
    }
    set xs [lsort -real $xs]
    set extra [expr {max(0.0, (0.2 - [lindex $xs end] + [lindex $xs 0]) / 2.0)}]
    rect metal2 [expr {[lindex $xs 0] - 0.15 - $extra}] [expr {$yt - 0.15}] [expr {[lindex $xs end] + 0.15 + $extra}] [expr {$yt + 0.15}]
}

proc stub {kind xs r width yt} {
    global rowtop
    if {$kind eq "sd"} {
        rect metal1 [expr {$xs - 0.13}] [expr {$yt - 0.15}] [expr {$xs + 0.13}] [expr {$rowtop($r) - $width + 0.07}]
    } else {
        rect metal1 [expr {$xs - 0.13}] [expr {$rowtop($r) + 0.22}] [expr {$xs + 0.13}] [expr {$yt + 0.15}]
    }
    cut via1 $xs $yt
}

foreach c [lsort -integer [array names slots]] {
    foreach slot $slots($c) yt $ty($c) {
        lassign $slot kind net
        if {$kind in {rail well tie}} {
            if {$net ne "vss"} { set diff nsd; set cont nsc } else { set diff psd; set cont psc }
            rect $diff [expr {-$xedge + 0.3}] [expr {$yt - 0.25}] [expr {$xedge - 0.3}] [expr {$yt + 0.25}]
            rect $cont [expr {-$xedge + 0.45}] [expr {$yt - 0.08}] [expr {$xedge - 0.45}] [expr {$yt + 0.08}]
            rect metal1 [expr {-$xedge + 0.4}] [expr {$yt - 0.15}] [expr {$xedge - 0.4}] [expr {$yt + 0.15}]
            set xs [list [expr {-$xedge + 0.3}] [expr {$xedge - 0.3}]]
            for {set k [expr {-int(($xedge - 1.0) / 1.5)}]} {$k * 1.5 < $xedge - 1.0} {incr k} {
                cut via1 [expr {$k * 1.5}] $yt
            }
            track $net {left right} $xs $yt
            continue
        }
        foreach side {left right} name [list $net [twin $net]] {
            set xs {}
            foreach stub $stubs($c,$kind,$name) {
                lassign $stub xs0 r width
                if {($side eq "left" && $xs0 <= 0) || ($side eq "right" && $xs0 >= 0)} {
                    stub $kind $xs0 $r $width $yt
                    lappend xs $xs0
                }
            }
            if {$name eq [twin $name]} {
                if {$side eq "left"} { set fullxs $xs } else {
                    track $name {left right} [concat $fullxs $xs] $yt
                }
            } else {
                track $name $side $xs $yt
            }
        }
    }
}

# COLUMNS AND BRIDGES
# Twin nets are bridged in metal4 across the centre. The bridges swap
# heights at the centre line, so each net of a pair runs once at each
# height: the first net crosses over in metal5, its twin jogs in metal4.
set swap 0.55        ;# half the gap where the bridges swap heights
foreach {net r offset} $bridges {
    set wmax 0
    foreach device [lindex $placed $r] { set wmax [expr {max($wmax, [lindex $device 1])}] }
    set ymid [expr {$rowtop($r) - $wmax / 2.0}]
    set high [expr {$ymid + $offset}]
    set low [expr {$ymid - $offset}]
    set other $twin($net)
    set xa [column_x $net left]
    set xb [column_x $net right]

    # first net: high on the left, low on the right, metal5 across
    cut via3 $xa $high
    strip metal4 [expr {$xa - 0.15}] [expr {-$swap + 0.15}] $high
    cut via4 [expr {-$swap}] $high
    strip metal5 [expr {-$swap - 0.15}] [expr {$swap + 0.12}] $high
    rect metal5 [expr {$swap - 0.12}] [expr {$low - 0.15}] [expr {$swap + 0.12}] $high
    cut via4 $swap $low
    strip metal4 [expr {$swap - 0.15}] [expr {$xb + 0.15}] $low
    cut via3 $xb $low

    # twin: low on the left, high on the right, metal4 jog on the centre line
    cut via3 [expr {-$xb}] $low
    strip metal4 [expr {-$xb - 0.15}] 0.15 $low
    rect metal4 -0.12 $low 0.12 $high
    strip metal4 -0.15 [expr {-$xa + 0.15}] $high
    cut via3 [expr {-$xa}] $high

    foreach name [list $net $other] {
        foreach side {left right} { lappend colspan($name,$side) $high $low }
    }
}

# PASSIVES
# A cell may draw more devices in a proc named extras, which can extend
# columns through colspan.
if {[llength [info procs extras]]} { extras }

foreach net $leftcolumns {
    foreach side {left right} name [list $net [twin $net]] {
        if {![info exists colspan($name,$side)]} { continue }
        set xcol [column_x $name $side]
        set ys [lsort -real $colspan($name,$side)]
        set top [expr {max([lindex $ys end] + 0.15, [lindex $ys 0] + 0.45)}]
        rect metal3 [expr {$xcol - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$xcol + 0.15}] $top
        # one label a port, between two vias so that it sits on metal3 alone
        if {[lsearch $ports $name] >= 0 && ![info exists labelled($name)]} {
            set yl [expr {[llength $ys] > 1 ? ([lindex $ys 0] + [lindex $ys 1]) / 2.0 : [lindex $ys 0] + 0.3}]
            box [snap $xcol] [snap $yl] [snap $xcol] [snap $yl]
            label $name c metal3
            set labelled($name) 1
        }
    }
}

# WELLS
lappend wellbottoms $ywell
foreach top $welltops bottom $wellbottoms {
    rect nwell [expr {-$xedge}] $bottom $xedge $top
}

# GUARD RING
# A substrate ring around the whole cell, joined to every vss rail at
# both ends.
if {$guard_ring} {
    select top cell
    lassign [box values] gx1 gy1 gx2 gy2
    set gx1 [expr {$gx1 - 1.5}]; set gy1 [expr {$gy1 - 1.5}]
    set gx2 [expr {$gx2 + 1.5}]; set gy2 [expr {$gy2 + 1.5}]
    foreach layer {psd psc metal1} inset {0 0.17 0.1} {
        set a [expr {0.25 - $inset}]
        rect $layer [expr {$gx1 - $a}] [expr {$gy1 - $a}] [expr {$gx2 + $a}] [expr {$gy1 + $a}]
        rect $layer [expr {$gx1 - $a}] [expr {$gy2 - $a}] [expr {$gx2 + $a}] [expr {$gy2 + $a}]
        rect $layer [expr {$gx1 - $a}] [expr {$gy1 - $a}] [expr {$gx1 + $a}] [expr {$gy2 + $a}]
        rect $layer [expr {$gx2 - $a}] [expr {$gy1 - $a}] [expr {$gx2 + $a}] [expr {$gy2 + $a}]
    }
    foreach c [array names slots] {
        foreach slot $slots($c) yt $ty($c) {
            if {[lindex $slot 1] ne "vss"} { continue }
            rect metal1 $gx1 [expr {$yt - 0.15}] [expr {-$xedge + 0.5}] [expr {$yt + 0.15}]
            rect metal1 [expr {$xedge - 0.5}] [expr {$yt - 0.15}] $gx2 [expr {$yt + 0.15}]
        }
    }
}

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
