# NETLIST
# Devices of the bank come from its xschem netlist, so a new unit size or
# switch width is redrawn without touching the scripts.
proc micron {value} {
    if {![regexp {^([0-9.eE+-]+)u$} $value -> number]} { error "no size in um: $value" }
    return $number
}

set netlist [file join [file dirname [info script]] .. build xschem $bank.spice]
set handle [open $netlist]
array set caps {}
array set mos {}
foreach line [split [read $handle] "\n"] {
    if {![regexp {^X(\S+)\s+(.*)$} $line -> name rest]} { continue }
    set nets {}
    array unset param
    foreach word $rest {
        if {[regexp {^(\w+)=(\S+)$} $word -> key value]} { set param($key) $value } else { lappend nets $word }
    }
    set model [lindex $nets end]
    set nets [lrange $nets 0 end-1]
    if {$model eq "cap_cmim"} {
        set caps($name) [list {*}$nets [micron $param(w)] [micron $param(l)] $param(m)]
    } elseif {[string match sg13_lv_* $model]} {
        if {$param(m) != 1} { error "$name: repeat the device instead of m=$param(m)" }
        set mos($name) [list {*}$nets $model [micron $param(w)] [expr {[info exists param(ng)] ? $param(ng) : 1}]]
    }
}
close $handle
if {![info exists caps(C0)] || ![info exists caps(CF)]} { error "$netlist: no bank capacitors" }
