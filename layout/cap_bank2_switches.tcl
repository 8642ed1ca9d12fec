set bank cap_bank2
set cell cap_bank2_switches
source [file join [file dirname [info script]] bank_switches.tcl]
