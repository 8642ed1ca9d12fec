set bank cap_bank1
set cell cap_bank1_switches
source [file join [file dirname [info script]] bank_switches.tcl]
