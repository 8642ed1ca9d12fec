# DRAWN RESISTOR LEAVES
RESISTOR_CELLS := tap_resistors int1_resistors int2_resistors

layout: $(RESISTOR_CELLS:%=build/layout/%.gds)

$(RESISTOR_CELLS:%=build/layout/%.gds): layout/resistor_rows.tcl
build/layout/tap_resistors.gds: build/xschem/tap_resistors.spice
build/layout/int1_resistors.gds: build/xschem/int1_resistors.spice
build/layout/int2_resistors.gds: build/xschem/int2_resistors.spice

extracted: $(RESISTOR_CELLS:%=build/extracted/%.merged.spice)
