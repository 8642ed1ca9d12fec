# DRAWN QUANTIZER CORE
.PHONY: layout layout-plot extracted

LAYOUT_CELLS := strongarm sr_latch ref_switch trim_switch dummy_switch
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

all: layout

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

# Magic writes the kit's generated device cells into its working folder, so
# each cell is drawn in a folder of its own. Its input is closed, so a script
# error ends the run instead of leaving Magic at its prompt.
build/layout/%.gds: layout/%.tcl layout/mirrored_rows.tcl layout/extblock.py
	@rm -rf build/layout/$*.work && mkdir -p build/layout/$*.work
	cd build/layout/$*.work && $(MAGIC) ../../../$< < /dev/null > magic.log 2>&1
	@grep -q '^CELL $* ' build/layout/$*.work/magic.log || { echo "magic did not draw $*"; exit 1; }
	$(or $(PYTHON_EXE),python3) layout/extblock.py build/layout/$*.work/$*.gds
	cp build/layout/$*.work/$*.gds $@

# The committed plots are doc/plots/core_layout.png and leaves_layout.png;
# KLayout's Python module comes with $(PYTHON_EXE).
LEAVES := ota1,ota2,bias,cap_bank1,cap_bank2,tap_resistors,int1_resistors,int2_resistors,trim_switch,dummy_switch

layout-plot: layout
	$(or $(PYTHON_EXE),python3) layout/plot.py --gds build/layout --out doc/plots/core_layout.png
	$(or $(PYTHON_EXE),python3) layout/plot.py --gds build/layout --cells $(LEAVES) --top drawn_leaves \
		--out doc/plots/leaves_layout.png

# Cells whose scripts read their sizes from the schematic netlist
build/layout/trim_switch.gds build/layout/dummy_switch.gds: layout/netlist_sizes.tcl
build/layout/trim_switch.gds: build/xschem/trim_switch.spice
build/layout/dummy_switch.gds: build/xschem/dummy_switch.spice

# MERGED EXTRACTIONS
# Magic extracts every finger and unit as a device of its own. The merged
# netlist has the schematic's devices again, with Magic's junction areas and
# every wiring capacitance, and drops units shorted on one net, so a loop run
# costs what the schematic costs plus the wiring.
extracted: build/extracted/trim_switch.merged.spice build/extracted/dummy_switch.merged.spice

all: extracted

# Resistor bodies are read from Magic's own files in signoff's extraction folder.
build/extracted/%.merged.spice: build/layout/%.gds build/xschem/%.spice layout/merge_parallel.py
	signoff extract signoff/drawn.toml $* > /dev/null
	python3 layout/merge_parallel.py build/extracted/$*.spice $@ --schematic build/xschem/$*.spice \
		--magic build/signoff/drawn.extract.$*/cells/$*
