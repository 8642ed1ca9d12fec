# TRIM ENGINE
.PHONY: trim-rtl trim-logic

all: trim-rtl

trim-rtl: build/trim/trim_engine.vvp build/trim/engine_timing.sp

build/trim/trim_engine.vvp: rtl/trim_engine.sv
	@mkdir -p build/trim
	iverilog -g2012 -Wall -o $@ $<

# reset and ramp lengths for the decks that replay a trial
build/trim/engine_timing.sp: rtl/trim_engine.sv benches/engine_timing.py
	@mkdir -p build/trim
	python3 benches/engine_timing.py $@

trim-logic:
	sh tb/trim_logic.sh

# outside CI: 30 mismatch samples of the search and its trimmed R1 C1 at each
# corner. Both corners run, and the target fails if either failed.
SPREAD_CORNERS := tt_1p20V_27C ss_1p08V_m40C
SPREAD_JOBS ?= 4

.PHONY: trim-spread
trim-spread: all
	@status=0; for corner in $(SPREAD_CORNERS); do \
	  signoff sim runs/outside_ci.toml trim_spread --corner $$corner --samples 30 -j $(SPREAD_JOBS) \
	    --out build/trim_spread_$$corner || status=1; \
	done; exit $$status
