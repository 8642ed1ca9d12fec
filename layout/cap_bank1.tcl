set bank cap_bank1
set cell cap_bank1
set rows 4    ;# unit rows, in pairs about the channels

source [file join [file dirname [info script]] cap_array.tcl]
