set cell trim_switch
set here [file dirname [info script]]
source [file join $here netlist_sizes.tcl]

# FLOORPLAN
# Every device is split about the centre line, the right half the mirror of
# the left, so the rows need no twins. Outside in from the cell's edge.
set rows [list \
    [list pmos {} [list \
        [piece MP {} 2] \
        [piece MGP1 {} 2] \
        [piece MGP2 {} 2]]] \
    [list pmos {} [list \
        [piece MENP {} 2] \
        [piece MDP {} 2] \
        [piece MGN1 {} 2] \
        [piece MGN2 {} 2]]] \
    [list nmos {} [list \
        [piece MENN {} 2] \
        [piece MDN {} 2] \
        [piece MGP3 {} 2] \
        [piece MGP4 {} 2]]] \
    [list nmos {} [list \
        [piece MN {} 2] \
        [piece MGN3 {} 2] \
        [piece MGN4 {} 2]]]]
set twins {}
set bridges {}
set ports {vdd vss en d vrefp vrefn out}
set order {vdd vss}   ;# columns from the centre out
set lower_tie 0

source [file join $here mirrored_rows.tcl]
