source [file join [file dirname [info script]] bank_netlist.tcl]

# FLOORPLAN
# One device a row, as the reference switch is drawn: the bit inverters'
# PMOS rows under the well tie, then each bit's inverter NMOS, discharge
# and plate switch.
set prows {}
set nrows {}
for {set bit 0} {$bit < 5} {incr bit} {
    foreach name [list MIP$bit MIN$bit MD$bit MS$bit] {
        lassign $mos($name) drain gate source bulk model width fingers
        set stripes {}
        for {set k 0} {$k <= $fingers} {incr k} { lappend stripes [expr {$k % 2 ? $source : $drain}] }
        set kind [expr {$model eq "sg13_lv_pmos" ? "pmos" : "nmos"}]
        set row [list $kind [list $name [expr {$width / $fingers}] $stripes $gate] {}]
        if {$kind eq "pmos"} { lappend prows $row } else { lappend nrows $row }
    }
}
set rows [concat $prows $nrows]
set twins {}
set bridges {}
set ports {vdd vss bot b0 b1 b2 b3 b4 n0 n1 n2 n3 n4}
set order {}
set lower_tie 0

source [file join [file dirname [info script]] mirrored_rows.tcl]
