export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all setup netlist test signoff loop-study loop-study-report plots recovery loop-large-input sine dc-accuracy crossings clean

all: netlist

-include mk/*.mk

setup:
	python3 -m pip install -q -r requirements.txt

netlist: $(NETLISTS) spice/loop_values.sp

spice/loop_values.sp: model/coefficients.txt model/params.py
	python3 model/params.py spice $@

# xschem exits 0 on a missing symbol, so the netlist is checked for its .subckt line
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	$(XSCHEM) -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

test: setup
	python3 -m pytest -q tests

signoff: setup all
	signoff run signoff/core.toml
	signoff run signoff/drawn.toml
	signoff run signoff/ctdsm.toml

loop-study:
	python3 model/loop_study.py --search --report model/loop_study.txt --write model/coefficients.txt

# the chosen coefficients again, with the delays measured on the drawn taps
loop-study-report:
	python3 model/loop_study.py --report model/loop_study_measured.txt

# The trim and spectrum plots read run folders, by default those of the last
# sign-off run: the trim search at tt and the model at its worst corner.
TRIM_RUN ?= build/signoff/ctdsm/spec/trim/tt_1p20V_27C_temp_27
MODEL_RUN ?= build/signoff/ctdsm/spec/model/ss_1p08V_125C

plots:
	python3 -m pip install -q matplotlib
	python3 model/plots.py --trim-run $(TRIM_RUN) --model-run $(MODEL_RUN)

# outside CI: the loop's recovery after a 1.2 FS step, on transistors
recovery: all
	signoff sim runs/outside_ci.toml recovery --corner ss_1p08V_m40C

# outside CI: the transistor loop at 0.85 FS DC, at the corner of the longest runs
LARGE_INPUT_CORNER ?= ff_1p32V_m40C
loop-large-input: all
	signoff sim runs/outside_ci.toml loop_large_input --corner $(LARGE_INPUT_CORNER)

# outside CI: a -6 dBFS sine through the transistor loop and the model at tt
sine: all
	signoff sim runs/outside_ci.toml sine --corner tt_1p20V_27C

# outside CI: offset and gain error of the transistor loop at the converting
# code; every corner's run takes three cores, so DC_ACCURACY_JOBS=1 runs one at a time
DC_ACCURACY_JOBS ?= 2
dc-accuracy: all
	signoff sim runs/outside_ci.toml dc_accuracy --corner tt_1p20V_27C,ff_1p32V_m40C -j $(DC_ACCURACY_JOBS) --out build/dc_accuracy

# outside CI: each block's shortest bench once at the three crossing corners
CROSSING_BENCHES := bias integrator1_stability integrator2_stability reset_residual comparator ref_switch_ron fir_dac
CROSSING_CORNERS := ff_1p08V_125C,ss_1p08V_m40C_bcs,ff_1p32V_m40C_wcs

crossings: all
	signoff sim runs/outside_ci.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --out build/signoff/crossings

clean:
	rm -rf build
