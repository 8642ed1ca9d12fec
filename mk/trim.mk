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
