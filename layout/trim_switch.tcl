set cell trim_switch
set here [file dirname [info script]]
source [file join $here netlist_sizes.tcl]
read_sizes [file join $here .. build xschem $cell.spice]

# FLOORPLAN
# Every device is split about the centre line, the right half the mirror of
# the left, so the rows need no twins. Outside in from the cell's edge.
set rows [list \
    [list pmos {} [list \
        [side MP out vrefp gp] \
        [side MGP1 gp vdd en] \
        [side MGP2 gp vdd d_n]]] \
    [list pmos {} [list \
        [side MENP en_n vdd en] \
        [side MDP d_n vdd d] \
        [side MGN1 gnm vdd en_n] \
        [side MGN2 gn gnm d_n]]] \
    [list nmos {} [list \
        [side MENN en_n vss en] \
        [side MDN d_n vss d] \
        [side MGP3 gp gpm en] \
        [side MGP4 gpm vss d_n]]] \
    [list nmos {} [list \
        [side MN out vrefn gn] \
        [side MGN3 gn vss en_n] \
        [side MGN4 gn vss d_n]]]]
set twins {}
set bridges {}
set ports {vdd vss en d vrefp vrefn out}
set order {vdd vss}   ;# columns from the centre out
set lower_tie 0

source [file join $here mirrored_rows.tcl]
