# DRAWN CAPACITOR BANKS
# A bank's switch rows are drawn as a cell of their own and read back into
# the bank, so the bank waits for them.
BANK_CELLS := cap_bank1 cap_bank2

layout: $(BANK_CELLS:%=build/layout/%.gds)

$(BANK_CELLS:%=build/layout/%_switches.gds): layout/bank_switches.tcl layout/bank_netlist.tcl
build/layout/cap_bank1_switches.gds: build/xschem/cap_bank1.spice
build/layout/cap_bank2_switches.gds: build/xschem/cap_bank2.spice

$(BANK_CELLS:%=build/layout/%.gds): layout/cap_array.tcl layout/bank_netlist.tcl
build/layout/cap_bank1.gds: build/xschem/cap_bank1.spice build/layout/cap_bank1_switches.gds
build/layout/cap_bank2.gds: build/xschem/cap_bank2.spice build/layout/cap_bank2_switches.gds

extracted: $(BANK_CELLS:%=build/extracted/%.merged.spice)
