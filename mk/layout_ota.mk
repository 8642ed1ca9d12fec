# DRAWN OTAS AND BIAS
layout: build/layout/ota1.gds build/layout/ota2.gds build/layout/bias.gds

build/layout/ota1.gds: build/xschem/ota1.spice layout/netlist_sizes.tcl layout/passives.tcl
build/layout/ota2.gds: build/xschem/ota2.spice layout/netlist_sizes.tcl layout/passives.tcl
build/layout/bias.gds: build/xschem/bias.spice layout/netlist_sizes.tcl layout/passives.tcl

extracted: build/extracted/ota1.merged.spice build/extracted/ota2.merged.spice build/extracted/bias.merged.spice
