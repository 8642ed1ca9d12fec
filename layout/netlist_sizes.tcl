# DEVICE SIZES FROM THE SCHEMATIC NETLIST
# Reads w and ng of each X line of the cell's xschem netlist, so a resized
# device is redrawn without editing the floorplan.
proc read_sizes {path} {
    global sizes
    set file [open $path]
    foreach line [split [read $file] \n] {
        if {![regexp -nocase {^x(\S+)\s.*\sw=([0-9.]+)u\s.*ng=([0-9]+)} $line -> name w ng]} { continue }
        set sizes([string toupper $name]) [list $w $ng]
    }
    close $file
}

# A device split about the centre line: the finger width and the fingers on
# one side. An odd finger count is halved in width, so the two halves still
# add up to the schematic's device.
proc half {name} {
    global sizes
    if {![info exists sizes($name)]} { error "no device $name in the netlist" }
    lassign $sizes($name) w ng
    if {$ng % 2 == 0} { return [list [expr {$w / $ng}] [expr {$ng / 2}]] }
    return [list [expr {$w / $ng / 2.0}] $ng]
}

# Stripe nets of n fingers, starting on the first net.
proc stripes {n first second} {
    set nets [list $first]
    for {set k 0} {$k < $n} {incr k} { lappend nets [expr {$k % 2 ? $first : $second}] }
    return $nets
}

# One side of a split device, as the drawing body takes it.
proc side {name first second gate} {
    lassign [half $name] w n
    return [list $name $w [stripes $n $first $second] $gate]
}
