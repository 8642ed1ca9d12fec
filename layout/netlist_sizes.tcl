# DEVICE SIZES
# Sizes and nets of the cell's devices come from its schematic netlist, so
# a changed value redraws the cell unedited.
proc micron {value} {
    if {[regexp {^([-0-9.e]+)u$} $value -> number]} { return $number }
    if {[regexp {^([-0-9.e]+)n$} $value -> number]} { return [expr {$number / 1000.0}] }
    return $value
}

set netlist [file join [file dirname [info script]] .. build xschem $cell.spice]
set file [open $netlist]
foreach line [split [read $file] \n] {
    if {![regexp {^X(\S+)\s+(.*)$} $line -> name rest]} { continue }
    set size($name,nets) [lrange [regexp -all -inline {[^=\s]+(?=\s)} "$rest "] 0 3]
    foreach {all key value} [regexp -all -inline {\m(w|l|ng|b)=(\S+)} $rest] {
        set size($name,$key) [micron $value]
    }
}
close $file

proc size {name key} {
    global size
    if {![info exists size($name,$key)]} { error "$name has no $key in the netlist" }
    return $size($name,$key)
}

proc stripes {first second fingers} {
    set nets {}
    for {set k 0} {$k <= $fingers} {incr k} { lappend nets [expr {$k % 2 ? $second : $first}] }
    return $nets
}

# The generator draws finger widths on a 10 nm grid; the rows must know the
# width it drew.
proc grid {width} { expr {round($width * 100.0) / 100.0} }

# A piece is one of parts equal shares of a device. A share smaller than
# a finger narrows the finger instead.
proc piece {name label parts} {
    lassign [size $name nets] drain gate source
    set ng [size $name ng]
    set width [expr {double([size $name w]) / $ng}]
    if {$ng % $parts == 0} {
        set fingers [expr {$ng / $parts}]
    } elseif {$parts % $ng == 0} {
        set fingers 1
        set width [expr {$width * $ng / double($parts)}]
    } else {
        error "$name: $ng fingers do not split into $parts pieces"
    }
    list $name$label [grid $width] [stripes $source $drain $fingers] $gate [size $name l]
}

proc dummy {name like net} {
    list $name [grid [expr {double([size $like w]) / [size $like ng]}]] [list $net $net] $net [size $like l]
}
