set cell int1_resistors

# FLOORPLAN
set groups {
    {1 {p n}}
}

source [file join [file dirname [info script]] resistor_rows.tcl]
