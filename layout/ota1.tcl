set cell ota1
source [file join [file dirname [info script]] netlist_sizes.tcl]

# FLOORPLAN
# Rows from the top: the input pair in its own well on tail, the CMFB pair
# in its own well on cmt, the PMOS sources, then the NMOS rows. The input
# pair runs D A B B A | B A A B D. The first-stage loads follow a
# common-centroid pattern about the bias diode.
set rows [list \
    [list pmos {} [list [dummy DP MP1 tail] [piece MP1 a 4] [piece MP2 a 4] [piece MP2 b 4] [piece MP1 b 4]]] \
    [list pmos {} [list [dummy DC MPC1 cmt] [piece MPC1 a 2] [piece MPC2 a 2]]] \
    [list pmos [piece MT {} 1] [list [dummy DV MP3 vdd] [piece MP3 {} 1] [piece MTC a 2] \
        [piece MPN a 2] [piece MPB a 2]]] \
    [list nmos [piece MNB {} 1] [list [piece MN1A a 6] [piece MN2A a 6] [piece MN1A b 6] [piece MN2A b 2]]] \
    [list nmos {} [list [dummy DN MN1 vss] [piece MNC1 a 2] [piece MNC2 a 2] \
        [piece MN1 a 4] [piece MN2 a 4] [piece MN2 b 4] [piece MN1 b 4]]] \
    [list nmos {} [list [dummy DO MN3 vss] [piece MRST a 2] [piece MN3 a 4] [piece MN4 a 4] \
        [piece MN4 b 4] [piece MN3 b 4]]] \
]
set twins {vip vin x1 x2 s1 s2 vop von z1 z2}
set bridges {vip 0 0.275 x1 3 0.275 s1 4 0.275 vop 5 0.275}
set ports {vdd vss vip vin vop von ibias vcmref rst}
set order {vdd vip vin vss tail x1 x2 s1 s2 vop von cms vcmref ncmfb ndump cmt sc1 sc2 nbias ibias rst}
set wells {0 tail 1 cmt 2 vdd}
set more_columns {cms sc1 sc2}
set lower_tie 1
set guard_ring 1
set substrate_tie 1

source [file join [file dirname [info script]] mirrored_rows.tcl]
