set cell int2_resistors

# FLOORPLAN
# Rth sits beside R2, the resistor that its threshold current is compared
# with. Rz is last, so that its short columns leave the corner above free.
set groups {
    {2 {p n}}
    {th {p n}}
    {pd {p n}}
    {z {p n}}
}

source [file join [file dirname [info script]] resistor_rows.tcl]
