# DRAWN RESISTOR LEAVES
RESISTOR_CELLS := tap_resistors int1_resistors int2_resistors

layout: $(RESISTOR_CELLS:%=build/layout/%.gds)

# Each script reads its sizes from the schematic's netlist. Magic writes
# rppd without EXTBlock, so KLayout adds it before the GDS is used.
$(RESISTOR_CELLS:%=build/layout/%.gds): build/layout/%.gds: layout/%.tcl layout/resistor_rows.tcl layout/extblock.py build/xschem/%.spice
	@rm -rf build/layout/$*.work && mkdir -p build/layout/$*.work
	cd build/layout/$*.work && $(MAGIC) ../../../$< < /dev/null > magic.log 2>&1
	@grep -q '^CELL $* ' build/layout/$*.work/magic.log || { echo "magic did not draw $*"; exit 1; }
	$(or $(PYTHON_EXE),python3) layout/extblock.py build/layout/$*.work/$*.gds $@
