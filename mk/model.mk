# MODEL, OUTSIDE CI
.PHONY: largest-input

LARGEST_CORNERS := tt_1p20V_27C,ss_1p08V_m40C,ss_1p08V_125C,ff_1p32V_m40C
LARGEST_RUN := build/signoff/largest_input

# the largest DC and sine inputs with no overload reset, at each corner
largest-input: all
	signoff sim runs/outside_ci.toml largest_input -j 2 --corner $(LARGEST_CORNERS) --out $(LARGEST_RUN)
	@grep -H '^largest_\|^sweep run' $(LARGEST_RUN)/spec/largest_input/*/command.log

# The FIR and NRZ delays that model/loop_study.py reads, from the dac block
# run at tt. Rerun after a change to the taps, their switches or the register.
DELAY_RUN := build/signoff/dac_delays

model/dac_delays.txt: all
	signoff sim runs/outside_ci.toml dac_delays --corner tt_1p20V_27C --out $(DELAY_RUN)
	cp $(DELAY_RUN)/spec/dac_delays/tt_1p20V_27C/dac_delays.txt $@
