CTDSM sensor ADC macro: datasheet
=================================

The macro is a second-order continuous-time delta-sigma modulator with a 1-bit
quantizer and a semi-digital FIR feedback DAC, on IHP SG13G2. It turns a ±0.5 V
differential input over a 100 kHz band into a bitstream at 25.6 MHz (OSR 128).
The FIR DAC spreads each feedback step over eight clock periods, so the first
integrator sees small steps and clock jitter enters far less than with a plain
NRZ DAC. A single NRZ tap into the second integrator and a zero in its feedback
keep the loop stable despite the FIR's delay. A 5-bit RC trim, found once at
test at 27 C, sets both capacitor banks.

Every figure below names the run that made it and whether it comes from the
schematic, an extracted layout or the model. Every analog leaf is drawn, and
every bench simulates it as its extraction. The shift register's and the
benches' standard cells come from the kit's netlists, and the wiring between
the leaves is still an estimate (the Cw capacitors of the SPICE levels). The
SNDR rows come from the real-number model, whose parameters are measured on
those circuits at the same corner in the same run.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - inp, inn
     - analog in
     - ±0.5 V differential full scale, common mode 0.25 V
   * - vrefp, vrefn
     - analog in
     - bench reference, 0.9 V and 0.1 V
   * - ibias
     - analog in
     - bench bias current, 10 uA into the pin
   * - clk
     - digital in
     - 25.6 MHz; the comparator decides on the rising edge, the shift
       register takes the bit on the falling edge
   * - en
     - digital in
     - high to run; low powers down the bias and resets the shift register
   * - b0 to b4
     - digital in
     - capacitor code of both banks, from the trim engine's register
   * - hold, f0 to f7
     - digital in
     - tap force from the trim engine; with hold high the taps follow f0 to f7
   * - int1_rst, int2_rst
     - digital in
     - differential reset of integrator 1 and integrator 2
   * - trim_th
     - digital in
     - high switches the trim threshold pair Rth into integrator 2; low
       leaves both trim_switch devices open
   * - dout, doutb
     - digital out
     - bitstream; 1 means the input was positive

The trim engine (rtl/trim_engine.sv) is a separate digital block beside the
macro.

.. list-table::
   :header-rows: 1

   * - trim engine port
     - function
   * - clk, rst_n
     - clock, enable (active-low reset)
   * - start
     - starts the search on its rising edge
   * - cmp
     - the bitstream (SR latch output)
   * - code_in[4:0], load
     - writes a stored code at power-up
   * - code[4:0]
     - code register, reset value 16
   * - tap_force[7:0], tap_hold
     - tap patterns during reset, search and overload
   * - int1_rst, int2_rst
     - integrator resets
   * - trim_th
     - threshold pair on, during the compare clocks of each trial
   * - run, busy
     - conversion running, search running
   * - ovf, done
     - overload reset under way, search finished

Performance
-----------

Operating conditions are 1.08 to 1.32 V, -40 to 125 C, VREFP = 0.9 V,
VREFN = 0.1 V and 10 uA of bench bias current. The corners are tt at 1.2 V and
27 C, ss at 1.08 V and -40 C and at 1.08 V and 125 C (wcs passives), and ff at
1.32 V and -40 C (bcs passives). Figures are the worst over the row's corners
from the CI run of commit c8c7e39 (`.ci/run` in a clean clone, which runs
`signoff run` on signoff/core.toml, signoff/drawn.toml and
signoff/ctdsm.toml). "Extracted leaves" marks a bench whose analog leaves are
all extracted (signoff labels such rows "schematic", because the kit's
standard cells have no layout here). "Model" marks a
figure of rtl/ctdsm_model.sv whose parameters the same bench measured on those
circuits at that corner.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - figure, worst corner
     - source
   * - comparator decision, 1 mV overdrive, slow at 1.08 V, both ends
       (comparator_decision, core_decision)
     - ≤ 5 ns
     - 3.34 ns (ss_1p08V_m40C), 1.94 ns (ss_1p08V_125C)
     - extracted core
   * - OTA1 phase margin in integrator 1, code 31 (ota1_phase_margin)
     - ≥ 55 deg
     - 71.3 deg (ff_1p32V_m40C)
     - extracted leaves
   * - OTA1 CMFB phase margin (ota1_cmfb_phase_margin)
     - ≥ 45 deg
     - 59.6 deg (ff_1p32V_m40C)
     - extracted leaves
   * - OTA2 phase margin in integrator 2, code 31 (ota2_phase_margin)
     - ≥ 55 deg
     - 79.8 deg (ss_1p08V_m40C) with int2_resistors at 0.5 um, 75.9 deg
       before (`signoff sim` of integrator2_stability at 0de4ab7)
     - extracted leaves
   * - OTA2 CMFB phase margin (ota2_cmfb_phase_margin)
     - ≥ 45 deg
     - 66.6 deg (ff_1p32V_m40C) with int2_resistors at 0.5 um, 66.9 deg
       before (same runs)
     - extracted leaves
   * - RC after the 27 C search (trim_rc_error)
     - within ±5%
     - +0.81% (ff_1p32V_m40C, code 26); +0.23% at tt (code 14), -0.54% at
       ss_1p08V_m40C (code 5); both passes found the same code at each
       corner. With int2_resistors at 0.5 um the tt search again finds
       code 14 in both passes, +0.227% (`signoff sim` of the trim bench at
       0de4ab7, no samples)
     - extracted leaves
   * - RC after the search, 3 mismatch samples at tt (trim_rc_error_mismatch)
     - within ±5%
     - +0.20% to +0.28% (code 14 each, from passes 13/14, 14/13 and
       13/14); one pass gave -1.76% to +0.28% (codes 13, 14 and 13) on the
       same seeds
     - extracted leaves
   * - RC at code 16 before the search (trim_untrimmed_spread)
     - reported
     - +4.2% (tt), +25.7% (ss_1p08V_m40C), -15.2% (ff_1p32V_m40C)
     - extracted leaves
   * - RC drift with the code held, 27 C to -40 C and to 125 C
       (trim_drift_cold, trim_drift_hot)
     - reported
     - -1.18% to -1.20% cold, +2.47% to +2.59% hot
     - extracted leaves
   * - loop at 0.5 FS DC, triangle-weighted mean, tt (loop_dc_typical)
     - within ±2% of FS
     - -0.385% (tt_1p20V_27C)
     - extracted leaves
   * - loop at 0.5 FS DC, every corner, 3 mismatch samples (loop_dc_corners)
     - within ±2% of FS
     - -0.625% (ss_1p08V_m40C, sample 2); -0.625% to -0.096% over the
       12 runs
     - extracted leaves
   * - supply current, analog and digital, 1.2 V, 27 C (supply_current)
     - ≤ 1000 uA
     - 643.3 uA: 566.9 uA of transistors in a running loop at 0.5 FS
       (code 16) and 76.4 uA of the routed trim engine
     - extracted leaves; the engine from OpenROAD's power
       report at typical with activity from its gate netlist driven by the
       model's bitstream
   * - integrator 2's largest differential output in the loop bench at 0.5
       FS, every corner, 3 mismatch samples (int2_swing, the project's row)
     - ≤ 0.6 V
     - 0.307 V (ff_1p32V_m40C, sample 3); 0.19 V to 0.31 V over the 12 runs
     - extracted leaves
   * - in-band SNDR, -6 dBFS sine, after the 27 C trim with the code held
       (sndr_model)
     - ≥ 68 dB
     - 77.1 dB (ss_1p08V_125C); 78.0 dB at tt, 78.6 dB at ss_1p08V_m40C,
       78.5 dB at ff_1p32V_m40C
     - model, parameters from the extracted leaves
   * - model against transistors, weighted mean at 0.5 FS (model_agreement)
     - within ±1% of FS
     - +0.433% (ss_1p08V_m40C); +0.144% at tt, +0.337% at ss_1p08V_125C,
       +0.096% at ff_1p32V_m40C, each at the model's search code
     - model against the extracted leaves
   * - transistor loop at 0.5 FS DC with the converting code
       (loop_dc_converting, the project's row)
     - within ±2% of FS
     - -0.481% (ss_1p08V_m40C, code 6); -0.337% at tt (code 14), -0.385% at
       ss_1p08V_125C (code 5), -0.288% at ff_1p32V_m40C (code 26)
     - extracted leaves
   * - SNDR with 100 ps rms jitter (sndr_jitter, stretch)
     - ≥ 66 dB
     - 75.0 dB (ss_1p08V_125C); 75.9 dB at tt and ss_1p08V_m40C, 76.3 dB at
       ff_1p32V_m40C
     - model
   * - input noise, 100 Hz to 100 kHz, 125 C (input_noise, stretch)
     - ≤ 40 uV rms
     - 21.8 uV (ss corners at 125 C); 21.807 uV with R1 at 0.5 um
       (`signoff sim` of the noise bench at 18a27f3), and 21.807 uV at
       ss_1p08V_125C with the next stage's R2 at 0.5 um as well (0de4ab7)
     - extracted leaves, estimate from .noise of integrator 1 with its DAC
       resistors, since ngspice has no periodic noise analysis
   * - trim engine bench around the model, RC -30% to +30%, OTA1 and OTA2
       offset cases and overload (logic_bench)
     - 0 failures
     - 0 failures over eleven RC spreads (`signoff sim` trim_logic into
       build/trim_logic, two-pass engine)
     - Icarus, engine RTL with the model at nominal design values
   * - reset test, unknown outputs (logic_reset)
     - 0
     - 0
     - Icarus, engine RTL
   * - trim engine flow, worst setup and hold slack at slow and fast with 5%
       derate (flow_setup_slack, flow_hold_slack)
     - ≥ 0 ns
     - setup +18.43 ns (slow), hold +0.126 ns (fast), two-pass engine
     - OpenROAD flow, routed trim engine
   * - trim engine flow, routing violations (flow_violations)
     - 0
     - 0 (build/trim_flow)
     - OpenROAD flow, after detailed routing

The project adds rows of its own, all met in the same run: OTA tail margins
(+169 mV and +118 mV at ss_1p08V_m40C), OTA currents at tt (355 uA and
172 uA), integrator 1's residual after a trial reset (0.21 mV worst, at
ss_1p08V_m40C), the reference switch's Ron (1.05 kohm worst, at
ss_1p08V_125C), the FIR DAC's balanced pattern at every corner and its 5:3,
NRZ and Rth currents at tt (balanced within 2e-4 % of a tap, then -0.18%,
-1.25% and -0.55%), the bias block (33 uA) and the rppd noise check.

The loop figures are taken at two kinds of code. The loop bench
(loop_dc_typical, loop_dc_corners, int2_swing) and the supply bench load
code 16, the register's reset value, through code_in, so that their rows do
not rest on a search. The agreement bench (model_agreement and the project's
row loop_dc_converting) loads the code that the model's own search finds at
the corner, which is the code the chip converts with there: 14 at tt, 6 at
ss_1p08V_m40C, 5 at ss_1p08V_125C and 26 at ff_1p32V_m40C. The runs outside
CI say their code beside each figure.

The model's agreement with the transistor loop is closest to its bar at
ss_1p08V_m40C (+0.433% of full scale against ±1%). The extracted loop at the
converting code reads 0.29 to 0.48% of full scale below its input, and the
model's block runs do not carry that offset. Before the loop runs of the
command benches were mended (doc/failures.rst), the agreement at ff read
+0.913%, because that transistor loop ran without its engine.

.. figure:: plots/model_spectrum.png

   Output spectrum of the model at its worst corner, -6 dBFS sine at 26.2 kHz,
   with and without 100 ps rms jitter (model bench of the CI run at
   ss_1p08V_125C; written by model/plots.py, `make plots`).

The trim engine stays clocked through conversion, because the kit's stock
flow does not use its clock-gate cells. The supply bench runs the stock flow,
simulates the routed gate netlist in Icarus with the kit's cell models through
1,024 clocks of a 0.5 FS conversion driven by the model's bitstream, and reads
OpenROAD's power report at typical with that activity (every pin annotated).
The engine's 76.4 uA is over twice the plan's 30 uA line. It was 69.6 uA
with one search pass. The phase counter now holds through conversion, but
the second pass brings nine more flip-flops (the first pass's code and the
pass flag among them), whose clock power outweighs the counter's saved
toggles. Most of the current is the 47 flip-flops' clock power, for which the report adds the kit's conditional
and unconditional clock-pin entries of each flop. An idle flop clocked in ngspice
on the kit's SPICE models draws 0.51 uW, against the 1.36 uW that the report
charges it, so the figure is likely high, but the row is met either way.

The input common mode is 0.25 V, which sets the first virtual ground at 0.346 V.
Both OTAs hold their outputs at 0.45 V, from a divider of the reference.

Trim procedure
--------------

The engine runs the search once at test, at 27 C, with the input at zero.
A search starts on the rising edge of start, so a start held high runs one
search. It runs two passes of five trials, and the second pass reverses the
ramp and the threshold, so that the offsets of OTA1, OTA2 and the comparator
cancel in the mean of the two codes. Each trial takes 31 clocks, and the
outputs change on rising clock edges.

.. list-table::
   :header-rows: 1

   * - step
     - clocks
     - what is on
   * - reset
     - 2
     - both integrators in reset (virtual grounds, outputs and the OTAs'
       first-stage outputs joined), taps balanced four each way
   * - release
     - 1
     - integrator 1 free, taps balanced
   * - ramp
     - 9
     - taps 5:3, a quarter of full DAC current into integrator 1
   * - settle
     - 1
     - taps balanced again, Q0 settles while integrator 2 is still in reset
   * - compare
     - 17
     - integrator 2 free with trim_th on
   * - decide
     - 1
     - the comparator decides on the edge that starts this clock, with
       integrator 2 still free and trim_th on; the engine reads the latched
       result on the next edge

.. list-table::
   :header-rows: 1

   * - pass
     - balanced taps
     - ramp taps
     - integrator 1
     - threshold current into VG2P
     - bit kept on
   * - first
     - 0101_0101 (Q0 = 1)
     - 0101_0100
     - ramps positive
     - from VREFP (trim_switch at QB0 = 0)
     - cmp = 1
   * - second
     - 1010_1010 (Q0 = 0)
     - 1010_1011
     - ramps negative
     - from VREFN (trim_switch at QB0 = 1)
     - cmp = 0

Integrator 1 holds Vo1 = 1.6 V N Ts / (Rtap C1) after the ramp, about 0.35 V
at nominal with N = 9. In the compare clocks integrator 2 integrates Vo1 / R2
against the NRZ tap's current and the Rth pair's. Both follow Q0: the NRZ
switches take Q0 on the p side, and the trim_switch pair takes QB0 on the p
side and Q0 on the n side, so the pair's current always opposes the NRZ tap.
In the first pass integrator 2 therefore moves with the sign of Vo1 - Vth, and
in the second with the sign of Vo1 + Vth, where
Vth = 0.8 V R2 (1/Rc - 1/Rth). Rth is 140.4 kohm, drawn 0.5 um wide like Rc,
which puts the trip point half an LSB above nominal C1, so each pass rounds.
The loop study works Rth out from the ramp that the trim bench measured at tt
and ss (2.5% below the ideal ramp). An overshoot means RC is short, so the
trial bit of the capacitor code is kept set. Each pass runs MSB first from
code 16.

An input offset of OTA1 drives Vos (1/R1 + 8/Rtap) into C1 from release to
the decision edge, about 19.5 clocks up to the middle of the compare window
against a ramp of 9, which moves Vo1 the same way in both passes (about 2.8%
of RC a millivolt). OTA2's offset enters integrator 2 with a gain of
1 + R2/Rc + R2/Rth + R2/Rpd = 2.585, and the comparator's offset adds to
integrator 2's output. Each of them raises the trip point of one pass and
lowers that of the other by the same amount. The engine keeps the first
pass's code in a register and loads the mean of the two codes, with ties
going to the even code.

* With trip points moved by d LSB each way, the mean of the two codes lies
  within half an LSB of the ideal code for any d, as long as neither pass
  rails.
* An odd sum is a tie that the two codes cannot resolve. Rounding it adds at
  most half an LSB, so the rounding error is 0.5 LSB without offset,
  0.5 + abs(d) LSB for abs(d) under half an LSB, and under 1 LSB for any d. A
  single pass is off by 0.5 + abs(d) LSB.
* Any fixed tie rule has the same worst case. Ties to the even code fall both
  ways over the code range, so they add no mean error there, where rounding
  ties up or down would shift the mean by up to a quarter of an LSB. At one
  corner the mismatch samples gather round one code, and where that code is
  odd (code 5 at ss_1p08V_m40C) every tie moves away from it.

The code is held in the register, readable at code[4:0], and drives both
banks. Both integrators are then reset and released into conversion on one
clock edge with trim_th off. A stored code can be written back through
code_in and load, and the register resets to 16.

The search takes 10 x 31 clocks plus the two reset clocks of Finish, so done
rises 312 clocks (12.19 us at 25.6 MHz) after start, against 157 clocks
(6.13 us) for one pass. The engine's RTL sets the counts (RAMP_CLOCKS = 9,
COMPARE_CLOCKS = 17, RESET_CLOCKS = 2, RUN_LIMIT = 48), and the trim bench,
the reset-residual deck, the recovery run and the model read them from there.

During conversion a run of 48 equal bits asserts ovf, resets both integrators
for two clocks with the taps balanced, and releases them on one edge. The
limit comes from the loop study with both integrators clipped, which starts
from balanced taps: a 0.9 FS sine and a 0.85 FS DC input make runs of at most
38 equal bits with RC over the trimmed range and its drift (RC x 0.94 to
1.076), so 48 leaves 10 bits of margin (`make loop-study-report`,
model/loop_study_measured.txt, model). The macro does not start from balanced
taps: en low holds the shift register in reset, so after enable its eight
stages hold zeros, and when the engine's Wake releases the taps after two
clocks they still feed back close to negative full scale. A large positive
input then makes a longer first run on the transistors than in the loop study
and leaves less margin. The run counter takes its width from the limit (6
bits). The engine's phase counter holds during conversion.

The trim bench (benches/trim.py) runs the search on the whole macro, with
every analog leaf as its merged extraction and the engine in Icarus through
d_cosim, and then measures R1 C1 at the found code with a step through R1.
At the three sign-off corners both passes found the same code, so the
figures equal those of the one-pass search (`signoff sim` of the trim bench
into build/trim_tt, build/trim_ss and build/trim_ff, extracted leaves).

.. list-table::
   :header-rows: 1

   * - corner
     - code, first and second pass
     - RC after the search
     - RC at code 16
     - drift to -40 C, to 125 C
   * - tt_1p20V_27C
     - 14, 14, 14
     - +0.23%
     - +4.17%
     - -1.20%, +2.53%
   * - ss_1p08V_m40C
     - 5, 5, 5
     - -0.54%
     - +25.70%
     - -1.18%, +2.47%
   * - ff_1p32V_m40C
     - 26, 26, 26
     - +0.81%
     - -15.22%
     - -1.19%, +2.59%

The spread with mismatch comes from seeded samples of the trim bench
(extracted leaves). The one-pass figures are samples 1 to 20 of the
trim bench on commit 9d46070, before the second pass (`signoff sim` with 30
samples at tt, stopped after sample 20 for lack of time; no one-pass run was
made at ss_1p08V_m40C). The two-pass figures come from the trim_spread bench
(runs/outside_ci.toml, `make trim-spread`, commit 9045620 of the engine) in
two draws that ran side by side, seed 1 (samples 1 to 18 at tt, 1 to 15 at
ss_1p08V_m40C, into build/trim_spread_CORNER) and seed 2 (the first 4 at tt
and 9 at ss_1p08V_m40C, `--seed 2`). Both were stopped at 22 figures a
corner, short of the 30 asked, to free the machine for CI. Two samples at
ss_1p08V_m40C (sample 9 of seed 1 and the sixth of seed 2) stopped in the
search deck with 'timestep too small' (reltol 2e-3) and gave no figure, so
that corner holds 22 figures of 24 samples run. Sample k of seed 1 is the
same mismatch draw in both searches, and each two-pass sample's first pass
found the one-pass run's code.

.. list-table::
   :header-rows: 1

   * - search, corner
     - samples
     - codes
     - mean
     - sigma
     - worst
     - mean ± 3 sigma
     - run
   * - one pass, tt_1p20V_27C
     - 20
     - 12 to 15
     - -0.30%
     - 1.43%
     - -3.55%
     - -4.57% to +3.98%
     - trim bench on commit 9d46070 (one pass)
   * - two passes, tt_1p20V_27C
     - 22
     - 14 (6 ties)
     - +0.24%
     - 0.17%
     - +0.56%
     - -0.28% to +0.77%
     - trim_spread, seeds 1 and 2
   * - two passes, ss_1p08V_m40C
     - 22
     - 4 to 6 (9 ties)
     - +0.21%
     - 1.29%
     - -2.87%
     - -3.65% to +4.07%
     - trim_spread, seeds 1 and 2

On samples 1 to 18 at tt, which both runs hold, one pass gave codes 12 to 15
and RC errors from -3.55% to +2.39%, and two passes gave code 14 in every
sample, +0.01% to +0.56%. At ss_1p08V_m40C, where the offset-free code is 5
(-0.54%) and the LSB is 2.37%, nine of the 22 samples tied between two codes
and went to code 4 or 6, where code 5 gives about -0.5%. Every tie there
moves away from the corner's code 5, as the tie rule above expects. Sample
14 of seed 1 found 5 and 4, whose mean of 4.5 lies about 0.7 LSB below its
ideal code (about 5.2), 0.2 LSB beyond what offsets alone allow. The ratio
terms (Rth, R2, Rc, Rtap and R1 mismatch, and the taps' currents under the
unequal drops from VREFP and VREFN to the virtual ground) move the two
passes' trip points alike and do not cancel, so its error of -2.87%
(1.2 LSB) goes beyond the rounding rule's bound. Mean ± 3 sigma lies within
±5% at both corners (-0.3% to +0.8% at tt, -3.7% to +4.1% at
ss_1p08V_m40C, on 22 figures each).

The offset terms come from trial 0 of each pass, which both run at code 16.
Integrator 1's term is the half sum of its output over the compare window in
the two passes, over the half difference (the ramp). OTA1's input offset
follows from that term with the design's R1, Rtap and C1 at code 16 and the
19.5 clocks from release to the middle of the compare window. Integrator 2's
term is the half sum of its output at the two decision edges over its gain
in M clocks (M Ts / (R2 C2)), less integrator 1's term, and OTA2's input
offset is that over 2.585. The comparator's offset does not show in
integrator 2's output, so it is not separated, and the totals above include
it.

.. list-table::
   :header-rows: 1

   * - trim error source, 3 sigma
     - one pass
     - two passes
     - from
   * - code step, rounded (LSB 1.97% between codes 13 and 14 at tt, 2.37%
       between codes 5 and 6 at ss_1p08V_m40C, from the samples' codes)
     - ±0.5 LSB
     - under ±1 LSB with the tie
     - the rounding rule
   * - OTA1 offset, integrated for about 19.5 clocks against a 9-clock ramp
       (about 3% per mV)
     - ±3.1% at tt, ±4.2% at ss
       (sigma 0.34 mV and 0.39 mV)
     - cancels to first order
     - offset_int1_pct and offset_ota1_mv of trim_spread
   * - OTA2 offset, gain 2.585 at VG2 (about 0.74% per mV)
     - ±2.9% at tt, ±3.4% at ss
       (sigma 1.23 mV and 1.19 mV)
     - cancels to first order
     - offset_int2_pct and offset_ota2_mv of trim_spread
   * - comparator offset over integrator 2's gain in M = 17 clocks
     - small (about 0.12 of its offset in Vo1), not measured alone
     - cancels to first order
     - estimate
   * - Rth, R2, Rtap and R1 ratios, switch Ron, OTA1 gain
     - ±0.4%
     - ±0.4%
     - estimate
   * - total, measured
     - -4.6% to +4.0% at tt (mean ± 3 sigma, 20 samples)
     - -0.3% to +0.8% at tt, -3.7% to +4.1% at
       ss_1p08V_m40C (22 figures each)
     - the spread table above

.. figure:: plots/trim_search.png

   A trim search on transistors at tt_1p20V_27C: integrator 1 ramps for 9
   clocks in each trial and holds, positive in the first pass and negative in
   the second, and integrator 2 moves with the sign of Vo1 - Vth and then of
   Vo1 + Vth while trim_th is on (trim bench, `signoff sim` at tt_1p20V_27C
   into build/trim_tt, extracted leaves, code 14 in both passes; written by
   model/plots.py, `make plots`).

Model
-----

The chip-level model (rtl/ctdsm_model.sv) is a real-number SystemVerilog
module with the pins of the ctdsm subcircuit, the analog pins as reals. It
runs in Icarus with the trim engine's own RTL in its loop. Each integrator
has two states, the bank voltage and the OTA output, and each OTA is a single
pole from its measured DC gain and unity-gain frequency. The virtual ground
follows from the node equation, so finite gain leaks the integrator and finite
bandwidth adds its lag. With the inputs held over a piece, each integrator is
a linear pair of equations, and the model solves every piece exactly. It
steps at 16 fixed sub-steps a clock, and clock edges, tap changes and control
changes cut extra pieces. With tests/cases/model_params_tt.txt and the noise
off, the mean SNDR of three tones moved by 0.02 dB from 16 to 32 and 64
sub-steps, and by 0.4 dB at 8.

* The comparator samples integrator 2 on the rising edge, and the latch shows
  the bit after the measured decision time. The register takes it on the
  falling edge.
* Each FIR tap and the NRZ tap switch after their measured delay from the
  falling edge, with their measured conductances times VREFP - VREFN. With
  hold high the taps follow f0 to f7.
* Noise enters each integrator's input as S(f) = white + flicker / f. White
  noise is drawn once a sub-step, and the 1/f part is a sum of eight
  first-order processes one decade apart. Jitter moves every register edge by
  a normal draw. Every draw comes from $dist_normal with a seed derived from
  the bench's seed.
* Each OTA output stops at its measured range. The bank then keeps taking the
  sources' current, so the virtual ground leaves zero, and the output leaves
  its limit once the OTA's own input turns it back. Overload, the largest
  inputs and recovery are therefore judged as the circuit clips.
* The Rth pair's current takes the sign of the NRZ tap's Q0, against the
  NRZ tap, as the trim_switch pair does in the circuit. OTA1_OFFSET and
  OTA2_OFFSET (0 unless set) put an input offset on either OTA, which the
  engine's testbench uses to check the two-pass search.
* For the search at 27 C every resistance is scaled by R1 at 27 C over R1 at
  the corner, and the banks take their 27 C values. The conversion then holds
  that code at the corner's temperature, so the SNDR includes the held-code
  drift.

The model bench (benches/model_bench.py) first runs the blocks at the corner
(benches/model_blocks.py) and writes their figures into model_params.txt in
its run folder. No figure is typed in.

.. list-table::
   :header-rows: 1

   * - parameter
     - block run
   * - OTA1_GAIN, OTA1_UNITY, OTA2_GAIN, OTA2_UNITY
     - each OTA in its closed integrator at code 16 with its real loads (the
       FIR DAC, integrator 2's R2 or the StrongARM), AC gain from input to
       output differential; the unity frequency is the one-pole equivalent
       from the gain at 1 MHz
   * - OTA1_RANGE, OTA2_RANGE
     - the same integrator decks swept at DC through the balance point; the
       differential output where the incremental gain has fallen to a tenth
       of its peak, the smaller side
   * - COMPARATOR_DELAY
     - StrongARM and SR latch at 1 mV overdrive, the slower sign
   * - TAP0 to TAP7, NRZ, FIR_DELAY, NRZ_DELAY
     - shift register and FIR DAC clocked through eight ones and eight zeros,
       the virtual grounds held at their levels; conductance from each step,
       delay from the falling clock edge to the last crossing of half the
       step before the next edge
   * - RTH
     - integrator 2 in reset with trim_th switched on while Q0 = 1; with
       Q0 = 0 the pair's current must reverse to within 2%
   * - R1_TRIM, R1_RUN, R2, RZ
     - the design's own resistor instances (R1 with its dummy switch) swept
       at DC, at 27 C and at the corner's temperature
   * - C1_FIXED and C1_BIT0 to C1_BIT4, the same for C2, and the run ratios
     - every one of the 32 codes of each bank from an AC current, fitted to
       a fixed part and five bits, at 27 C and at the corner's temperature
   * - NOISE1_WHITE, NOISE1_FLICKER, NOISE2_WHITE, NOISE2_FLICKER
     - .noise of each integrator with its taps in place, referred to its
       input and fitted from 100 Hz to 100 kHz (within 0.01 dB)

The model benches of the CI run of c8c7e39 measured these figures and gave these results
(block runs on the extracted leaves, SNDR from the model):

.. list-table::
   :header-rows: 1

   * - corner
     - OTA1 gain, unity
     - OTA2 gain, unity
     - comparator
     - integrator 1 white noise
     - code found
     - SNDR, with 100 ps jitter
   * - tt_1p20V_27C
     - 57.6 dB, 91 MHz
     - 53.7 dB, 80 MHz
     - 1.05 ns
     - 48.0 nV/rtHz
     - 14
     - 78.0 dB, 75.9 dB
   * - ss_1p08V_m40C
     - 59.8 dB, 97 MHz
     - 56.0 dB, 84 MHz
     - 3.33 ns
     - 43.9 nV/rtHz
     - 6
     - 78.6 dB, 75.9 dB
   * - ss_1p08V_125C
     - 55.2 dB, 61 MHz
     - 51.3 dB, 55 MHz
     - 1.94 ns
     - 59.0 nV/rtHz
     - 5
     - 77.1 dB, 75.0 dB
   * - ff_1p32V_m40C
     - 59.0 dB, 131 MHz
     - 55.4 dB, 113 MHz
     - 0.61 ns
     - 39.8 nV/rtHz
     - 26
     - 78.5 dB, 76.3 dB

The OTA output ranges (the model's clip levels) were 0.820 and 0.818 V at tt,
0.824 and 0.821 V at ss_1p08V_m40C, 0.797 and 0.805 V at ss_1p08V_125C, and
0.822 and 0.823 V at ff_1p32V_m40C (OTA1, OTA2).

The agreement bench (benches/agreement.py) runs the same block runs and the
model's own search, then the model and the transistor loop at 0.5 FS DC with
that code written through code_in. Both are read over the loop bench's window
(32 clocks to settle, 128 weighted). The model runs without noise there,
because the transistor transient has none. In the CI run the model's means
were 0.49808, 0.49952, 0.49952 and 0.49808 of full scale against the
transistors' 0.49567, 0.49519, 0.49519 and 0.48894 (tt, ss_1p08V_m40C,
ss_1p08V_125C, ff_1p32V_m40C).

The kit's rppd model lumps a resistor's capacitance at its two ends, so a
long tap drawn as one device would show none of its distributed lag. Rtap,
Rth and Rc are therefore drawn and netlisted as straight series segments,
and the block run's FIR_DELAY holds the taps' lag with the register, driver
and reference switch. Magic puts each segment's body on a node of its own,
and the merged netlist splits that body's couplings to the neighbouring
bodies (about 22 fF a tap) between the segment's two terminals, so they now
load the taps. The delays below come from the model bench's block runs on
the extracted leaves with the folded bodies (single-bench runs of commit
0735e9b, `signoff sim signoff/ctdsm.toml model`), with the model's SNDR from
the same runs:

.. list-table::
   :header-rows: 1

   * - corner
     - FIR_DELAY
     - NRZ_DELAY
     - code found
     - SNDR, with 100 ps jitter
   * - tt_1p20V_27C
     - 6.93 ns
     - 0.60 ns
     - 14
     - 78.0 dB, 75.8 dB
   * - ss_1p08V_m40C
     - 7.69 ns
     - 0.93 ns
     - 6
     - 78.6 dB, 75.2 dB
   * - ss_1p08V_125C
     - 7.84 ns
     - 0.91 ns
     - 5
     - 77.0 dB, 74.4 dB
   * - ff_1p32V_m40C
     - 6.15 ns
     - 0.42 ns
     - 26
     - 79.7 dB, 75.3 dB

Before the folding the tt delay read 6.76 ns on the extracted leaves, and
6.68 ns on the schematic of the segmented taps. The agreement bench of the
same commit at tt reads 0.49856 FS on the model and 0.49663 FS on the
transistors (model_agreement +0.192%, loop_dc_converting -0.337%).

The loop study reads the tt delay from model/dac_delays.txt (0.677 of a
period after the sampling edge). At the chosen coefficients its worst SQNR
with RC within 5% is 78.2 dB (`make loop-study-report`,
model/loop_study_measured.txt), and a seeded search at that delay finds no
point above 79.5 dB (`make loop-study`, model/loop_study.txt), against the
plan's 80 dB.

Largest input and overload
--------------------------

The overload watch must never fire inside the stated input range. The model
bench runs two records at every corner after the model's own trim, with the
code held, and the project's rows judge them (model_dc_large_resets,
model_dc_large_mean, model_sine_large_resets, model_sine_large_sndr):

* a 0.85 FS DC input, 1,024 clocks to settle and 8,192 weighted, with no
  overload reset from enable on and its weighted mean within 2% of full scale;
* a 0.9 FS sine over 65,536 clocks with no overload reset, its SNDR printed.

.. list-table::
   :header-rows: 1

   * - corner
     - 0.85 FS DC: resets, weighted mean error
     - 0.9 FS sine: resets, SNDR
   * - tt_1p20V_27C
     - 0, -0.020%
     - 0, 65.4 dB
   * - ss_1p08V_m40C
     - 0, -0.023%
     - 0, 66.1 dB
   * - ss_1p08V_125C
     - 0, -0.019%
     - 0, 66.3 dB
   * - ff_1p32V_m40C
     - 0, -0.066%
     - 0, 66.6 dB

These come from the model bench of the CI run of c8c7e39 (model, block runs
on the extracted leaves).

A bounded sweep on the model (`make largest-input`, outside CI, run
build/signoff/largest_input on this design) finds the largest input with no
overload reset from enable at every corner: 0.89 FS DC (0.91 FS once the loop
has settled) and 0.91 FS for a sine. These three figures are the model's, and
the transistors miss the first of them. On transistors at tt_1p20V_27C (the
whole macro with every analog leaf extracted and the engine in Icarus, at the
search's code 14, a run that no make target repeats), a 0.89 FS DC input from
enable trips the overload watch again and again and reads low. Its first run
passes the run limit, as the trim procedure's overload paragraph explains, and
after each reset both integrators restart from zero against the same input and
again take longer than the run limit to settle.

The macro's largest DC input is therefore 0.85 FS: the CI rows hold it on the
model at every corner, and the transistor run `make loop-large-input` below
holds it at ff_1p32V_m40C. For a sine the CI rows hold 0.9 FS on the model,
and a sine of that size was not run on transistors.

Three transistor runs outside CI. The recovery and large-input runs were
made on the schematic with the extracted core, on commit 2fdaebf, whose
converting circuit is that of this datasheet except that Rth moved later
(142.5 to 140.4 kohm), and both trim_switch devices hold it open during
conversion. The sine run was made with every analog leaf extracted, on
commit 42dfc3e, after the sine bench's engine was mended (doc/failures.rst).

.. list-table::
   :header-rows: 1

   * - run
     - corner, code
     - result
   * - `make recovery`: 0.5 FS, a 1.2 FS step held 80 clocks (the run limit
       plus 32), then 0.5 FS for 100 clocks
     - ss_1p08V_m40C, code 16
     - one overload reset during the step; integrator 1 peaks at 0.94 V
       differential; every 32-bit mean is within 0.1 FS of the input 24
       clocks after the step ends
   * - `make loop-large-input`: 0.85 FS DC, 64 clocks to settle, 256
       weighted
     - ff_1p32V_m40C, code 16 (RC about 18% below nominal, where the loop
       study's DC runs are longest)
     - no overload reset; weighted mean 0.8514 FS (+0.14% of full scale);
       longest run 35 equal bits and integrator peaks 0.895 V and 0.927 V,
       both read after the 64 settling clocks
   * - `make sine`: -6 dBFS sine, 3 cycles in 2,048 clocks (37.5 kHz, its
       second harmonic at 75 kHz inside the band), 68 clocks to settle, the
       model's code
     - tt_1p20V_27C, code 14 (the model's search)
     - transistors 74.96 dB, model 77.06 dB without noise on the same
       record, input, code and corner (difference 2.1 dB, 854 of the 2,048
       bits differ); no overload reset in either; integrator peaks 0.344 V
       and 0.271 V

Integrator 2's peak of 0.927 V at 0.85 FS DC lies past OTA2's linear range
(0.82 V at tt), though the mean and the run lengths hold. It was taken at the
untrimmed code, and a 0.9 FS sine on transistors was not run, so the row
stands in signoff/pending.

A 2,048-clock record resolves the SNDR coarsely. The band holds eight bins,
the Hann window spreads the coherent tone over bins 2 to 4, and the noise and
distortion are read in bins 5 to 8, where the shaped noise and the window's
leakage of the noise above the band dominate. The model, run over eight
successive 2,048-clock records of the same sine without noise, gave 73.7 to
76.6 dB (mean 75.6 dB, standard deviation 1.2 dB), while one 16,384-clock
record of it gave 83.9 dB with the usual measure. The transistor and model
bitstreams part after a few clocks (854 bits of the record differ), so the
two figures behave as two such records, and their difference has a standard
deviation of about 1.7 dB. The 2.1 dB gap is therefore within what the
record resolves, and no block was found missing from the model. The taps'
rising and falling delays, which the model averages into one FIR_DELAY,
span 6.727 to 6.915 ns over the sixteen steps in the sine run's dac block
run at tt, and a model with the rising and falling delays apart was not
run. The sine run took 2 hours 45 minutes wall (about
3.9 s a clock with the machine shared).

DC accuracy
-----------

Offset and gain error come from the transistor loop at -0.5, 0 and +0.5 of
full scale at the code that the chip converts with. The DC accuracy bench
(benches/dc_accuracy.py with benches/dc_accuracy.sp, `make dc-accuracy`,
outside CI) runs the block decks at the corner and the model's own search,
as the agreement bench does, and writes the code it finds through code_in
and load. The three inputs then run side by side, each with 4 clocks in
reset, 48 to settle and 256 weighted. The offset is the mean at zero input,
and the gain error is the slope of the mean from -0.5 to +0.5 FS less one.
Every mean is read twice from the same 256 bits, with the triangle window of
the loop rows and as a plain mean.

The figures below come from the run build/dc_accuracy of commit 70612d1 at
tt_1p20V_27C and ff_1p32V_m40C. Every analog leaf is extracted, and the
kit's standard cells (the shift register and the bench's buffers) are
simulated as schematic. Means are in full-scale units and errors in % of full
scale (0.1% is 0.5 mV at the input).

.. list-table:: tt_1p20V_27C, code 14
   :header-rows: 1

   * - figure
     - triangle window
     - plain mean
     - window less plain
   * - mean at -0.5 FS
     - -0.49782
     - -0.50000
     - +0.218%
   * - mean at 0
     - 0.00000
     - 0.00000
     - 0.000%
   * - mean at +0.5 FS
     - 0.49770
     - 0.50000
     - -0.230%
   * - offset
     - 0.000% of FS (0.000 mV)
     - 0.000% of FS (0.000 mV)
     - 0.000%
   * - gain error
     - -0.448%
     - 0.000%
     - -0.448%

.. list-table:: ff_1p32V_m40C, code 26
   :header-rows: 1

   * - figure
     - triangle window
     - plain mean
     - window less plain
   * - mean at -0.5 FS
     - -0.49770
     - -0.49219
     - -0.551%
   * - mean at 0
     - -0.00012
     - 0.00000
     - -0.012%
   * - mean at +0.5 FS
     - 0.49806
     - 0.50000
     - -0.194%
   * - offset
     - -0.012% of FS (-0.061 mV)
     - 0.000% of FS (0.000 mV)
     - -0.012%
   * - gain error
     - -0.424%
     - -0.781%
     - +0.357%

No overload reset occurred in the six runs. The longest run of equal bits was
4 at tt and 5 at ff (at +0.5 FS), 2 at zero input, and the shortest was 1 at
every input.

With a DC input the bitstream settles into a short repeating pattern (0001
at -0.5 FS, 0110 at zero, 1110 at +0.5 FS) whose occasional slips pair up.
The two means read it differently:

* The triangle window reads both ends 0.19 to 0.23% of full scale nearer to
  zero than the input at both corners, even where the plain mean reads the
  input exactly (both ends at tt, +0.5 FS at ff). Its gain error of -0.45%
  and -0.42% is therefore mostly the window's own.
* A plain mean of 256 bits moves in steps of one bit, 0.78% of full scale. It
  is exact when the window holds whole pairs of slips, as at tt, and a whole
  step off when a slip near one end has its partner outside the window. The
  ff mean at -0.5 FS (-0.49219) is such a step, and it alone makes ff's
  plain gain error of -0.781%.

The offset reads 0.000% (tt) and -0.012% (ff) of full scale with the
triangle window and zero with the plain mean. The gain error lies within one
bit of the window (±0.78%) at both corners, and neither mean resolves it more
finely. A longer record was not run, nor were the ss corners or mismatch
samples.

Each of the six loop runs of 308 clocks took 19 to 21 minutes wall on a
machine at a load of about 10 on 8 cores, and the whole target 43 minutes
with one corner at a time (`make dc-accuracy DC_ACCURACY_JOBS=1`).

Loop coefficients
-----------------

The loop study (model/loop_study.py, `make loop-study`) simulates the sampled
loop exactly between clock edges, with the NRZ tap switching 0.54 Ts after
the sampling edge and the FIR taps half a period plus the tt FIR_DELAY of
model/dac_delays.txt after it (0.677 Ts with the folded tap bodies). Each integrator clips at its OTA's
saturated output, 0.923 V and 0.914 V differential from benches/ota_range.sp
at tt on the schematic (both integrators driven into overload by a full-scale
step). Peaks at the largest inputs must stay within 0.9 of that, about 0.83 V,
which lies close to the model's clip at the end of the linear range (0.82 V at
tt, where the OTA's gain has fallen to a tenth).

The coefficients come from a seeded search (seed 20261223, 384 random draws,
four local rounds, the eight finalists measured again on 16384 clocks) for
the best worst-case SQNR at -6 dBFS with RC within 5%. A point is kept only
if the NTF pole radius stays at or below 0.98 down to a quarter of the
quantizer's effective gain at -6 dBFS, the loop is stable with RC at ±30%,
and a 0.9 FS sine and a 0.85 FS DC input run with no overload reset and both
integrators inside their ranges. k2 is held at 0.88, because with a 1-bit
quantizer k2 and kc act only through their ratio. Integrator 2 is then scaled
down by 3.7 (C2 up and Rz down by that factor), which leaves every decision
unchanged and keeps its swing within 0.6 V at 0.5 FS. The coefficients in
use were found with the FIR taps at an assumed 0.75 Ts. The search was run
again at the measured 0.677 Ts, and its whole table of candidates is in
model/loop_study.txt, written by the study. Its best point (k1 = 0.307,
kc = 1.023, z = 0.261) reads 79.5 dB on the search's 16384-clock measure,
short of 80 dB, so the design keeps the values below.

.. list-table::
   :header-rows: 1

   * - quantity
     - value
     - set by
   * - R1
     - 40 kohm
     - thermal noise against area and OTA load
   * - Rdac, Rtap
     - 64 kohm, 512 kohm
     - Rdac = 1.6 R1 gives ±0.5 V full scale from the 0.8 V reference
   * - C1
     - 3.181 pF at mid code
     - k1 = Ts/(R1 C1) = 0.307
   * - R2, C2
     - 44.39 kohm, 3.7 pF
     - k2 = Ts/(R2 C2) = 0.88 / 3.7
   * - Rc
     - 59.87 kohm
     - NRZ weight 1.6 Ts/(Rc C2) = 1.044 / 3.7
   * - Rz
     - 2.618 kohm
     - zero Rz C2 / Ts = 0.248
   * - Rth, Rpd
     - 140.4 kohm, 84.22 kohm
     - trim trip point half an LSB above nominal C1; VG2 at 0.364 V
   * - banks
     - C x (0.7 + 0.6 code/31)
     - ±30% span, code 16 at reset

Results of the loop study at the FIR delay measured with the folded tap
bodies, 0.677 of a period (`make loop-study-report`,
model/loop_study_measured.txt; time-domain loop, 16384 clocks a tone, noise
averaged over three tones, model):

* SQNR at -6 dBFS with every RC within 5%: 78.2 dB worst, at RC x 1.05.
  The plan asks 80 dB, which four attempts did not reach: the hand-set first
  point gave 74.8 dB, a draw of 24 points 78.1 dB before swings were checked,
  the clipped search at an assumed delay of 0.75 of a period 79.3 dB, and the
  same search at the measured delay 79.5 dB at best (k1 = 0.307, kc = 1.023,
  z = 0.261, model/loop_study.txt). Integrator 1's range at 0.9 FS bounds
  k1. This stays in signoff/pending, and the design keeps the coefficients
  above.
* With RC 30% low or high: 82.0 dB and 77.5 dB.
* Largest inputs (0.9 FS sine at three tones and phases, 0.85 FS DC of either
  sign): runs of at most 38 equal bits and no overload reset with RC over the
  trimmed range and its drift, integrator peaks 0.78 V and 0.74 V.
* Integrator peaks at 0.5 FS: 0.397 V (integrator 1) and 0.312 V (integrator 2).
* NTF pole radius: 0.978, 0.965, 0.951 and 0.929 at 0.25, 0.35, 0.5 and 1 of
  the effective quantizer gain at -6 dBFS.
* DC input at 0.5 FS: the weighted mean over clocks 64 to 191 is within 0.1%
  of full scale at RC x 0.7, 1.0 and 1.3.
* Recovery after a 1.2 FS step with the overload reset at 48 equal bits: 42
  clocks at worst over 48 step lengths.

.. figure:: plots/loop_study.png

   NTF magnitude at three quantizer gains, and SQNR against input level with RC
   5% either side of nominal, with the measured FIR delay (model; written by
   model/plots.py, `make plots`).

Blocks
------

.. list-table::
   :header-rows: 1

   * - block
     - design
     - figures (schematic, CI run)
   * - ota1
     - two-stage Miller, PMOS pair 450u/1u per device with its body on the
       tail, 1.5 pF Miller capacitor, 1.8 kohm nulling resistor, continuous-time
       CMFB (100 kohm sense); rst joins the two first-stage outputs through
       an 8 um NMOS, so a reset clears the Miller capacitors
     - 355 uA at tt; tail margin +170 mV at ss_1p08V_m40C; DC gain 55 to 60 dB
   * - ota2
     - same at half current, pair 60u/0.5u, 0.7 pF, 4 kohm, 4 um rst switch
     - 172 uA at tt; tail margin +119 mV at ss_1p08V_m40C
   * - integrator1, integrator2
     - differential reset of the virtual grounds and the outputs (48 um NMOS
       in integrator 1, 8 um in integrator 2) with the OTA's own rst;
       integrator 2 carries Rz, the VG2 pull-downs and the Rth pair
     - residual 0.18 mV worst after a held trim ramp and two reset clocks
       (ss_1p08V_m40C)
   * - cap_bank1, cap_bank2
     - fixed 0.7 C plus a binary 5-bit bank of LSB 0.6 C/31, MIM top plate on
       the virtual ground, NMOS switches, an off plate held at vss
     - C1 = 3.181 pF, LSB 61.6 fF; C2 = 3.7 pF, LSB 71.6 fF
   * - dummy_switch
     - NMOS 24u/0.13u, gate at vdd, at the virtual-ground end of R1
     - Ron about 0.27% of R1
   * - strongarm
     - PMOS-input StrongARM deciding on the rising edge, input pair 8/0.13
       in four fingers each, one clock inverter for the tail and the resets;
       drawn, 492 um²
     - 3.34 ns at ss_1p08V_m40C, 1.94 ns at ss_1p08V_125C (extracted, with
       the latch); no static current
   * - sr_latch
     - NAND pair with equal output loads; q = 1 when inp > inn; drawn,
       107 um²
     -
   * - ref_switch
     - CMOS inverter between VREFP and VREFN, PMOS 4/0.13, NMOS 2/0.13, one
       finger each; drawn, 106 um²
     - Ron 1.05 kohm worst against the 5.12 kohm limit (extracted)
   * - fir_dac
     - eight 512 kohm rppd taps a side (tap_resistors, 0.5 um wide, four
       straight segments of 251.8 um each) and the NRZ tap Rc = 59.87 kohm
       (two segments of 58.7 um)
     - FIR_DELAY 6.93 ns at tt with the taps' lag and their bodies'
       couplings (dac block run, extracted leaves)
   * - shift_register
     - eight sg13g2_dfrbpq_1 on the falling edge, a22oi force select with a
       shared hold inverter, buffer and inverter for true and complement
     -
   * - trim_switch
     - as ref_switch, with a NAND and a NOR gate so that both devices are open
       while en is low; drives the 140.4 kohm Rth pair into integrator 2
     - Rth current -0.92% from 0.4 V / Rth at tt (CI run)
   * - bias
     - 1:1 NMOS mirror at 4/8 um, enable switches at the sources, vcm divider
       of the reference (225 and 175 kohm)
     - 33 uA at tt; under 3 nA with en low

Drawn core
----------

The StrongARM, its SR latch and the reference switch are drawn in Magic from
Tcl (layout/, `make layout`) with the kit's device generators. Each cell is
mirror-symmetric about its centre line, so both nets of every pair see the
same wiring, and the twin bridges swap heights where they cross the centre.
The input pair is one row of eight 2 um fingers in the order
D A B B A | B A A B D (A = MI1, B = MI2, D = dummies with every terminal at
vdd), which puts both devices on one centroid. The latch pairs use the same
order. `signoff run signoff/core.toml` in CI checks DRC (the kit's KLayout
deck, antenna and density rules not run), LVS and extraction, and runs the
comparator and reference-switch benches on the extracted cells. Every loop
and trim bench of the macro uses the same extracted cells.

.. list-table::
   :header-rows: 1

   * - cell
     - size
     - drawn wiring
   * - strongarm
     - 16.04 x 30.65 um (492 um²)
     - 115 fF
   * - sr_latch
     - 10.82 x 9.90 um (107 um²)
     - 26 fF
   * - ref_switch
     - 8.70 x 12.15 um (106 um²)
     - 9.5 fF

.. figure:: plots/core_layout.png

   The drawn core cells (written by layout/plot.py, `make layout-plot`).


Drawn leaves
------------

Every other analog leaf is drawn the same way, from one short Tcl script a
cell that reads its device sizes from the schematic's netlist, so a changed
value redraws the cell without an edit to the script. The OTAs and the bias
block use the core's mirrored rows with a guard ring: common-centroid input
pairs with dummies, interleaved loads and CMFB pairs, and the two Miller
capacitors side by side. Each capacitor bank is an array of unit MIMs (one
LSB, the fixed part drawn from 36 units) with every bit's units spread about
the centre, a ring of shorted dummy units and the switch rows beside the
array on the virtual-ground side. The resistor leaves stand every segment
straight and side by side, in one orientation, p and n interleaved, with
dummies at both ends. `signoff run signoff/drawn.toml` checks DRC (the kit's
KLayout deck, antenna and density rules not run), LVS and extraction of each
leaf, and runs a bench on each leaf alone at the four corners. The macro's
benches use the merged extraction of each leaf (README, Sign-off).

The full scale rests on Rtap / R1, so R1 is drawn at the taps' width of
0.5 um. A drawn-width bias moves resistors of one width alike, and no kit
corner varies it, so a ratio holds against it only when both of its resistors
share a width. We could not build R1 from the taps' own 251.785 um segment,
because 512 / 40 = 64 / 5 would take 16 segments in parallel and 5 in series
on each side. Each R1 is instead three parallel straight segments of
236.03 um, whose length model/rppd_segments.py solves on the kit's model. A
segment of about 120 kohm carries nearly the same share of head resistance as
a 128 kohm tap segment (0.12% against 0.11%), so a change of the heads alone
hardly moves the ratio either. Three segments in parallel are needed for the
pair's matching, because at a fixed width and value the kit's mismatch falls
only with the number of parallel segments. Series steps do not help. The six
segments stand p n p n p n between two dummies, with each net's three heads
joined by a metal2 track above or below the row.

Integrator 2's resistors are drawn at the same 0.5 um width. The trim's
threshold Vth = 0.8 V R2 (1/Rc - 1/Rth) rests on R2 / Rc and R2 / Rth, kc
against k2 on R2 / Rc, and the zero's weight on Rz / R2. The trim sets the
code so that Rtap C1 R2 / Rc is constant, so with R2 at 1.0 um a width bias
of ±20 nm moved k1, Rdac's coefficient and kc by about 2%, and the trimmed
R1 C1 landed about 2% off its target. Every resistor of int2_resistors now
shares the taps' width:

* each R2 is three parallel straight segments of 261.965 um,
* each Rz is three parallel segments of 15.19 um,
* each Rpd is two series steps of three parallel segments of 248.495 um,
* each Rth keeps its four series segments of 68.845 um.

At half the width a segment of the same value has a quarter of the area, so
three segments in parallel are needed to keep each pair's matching at least
as good as the 1.0 um drawing (the mismatch rows below). Rpd takes two series
steps so that its segments are no taller than R2's.

Rz is short, so the heads carry a large share of it: 140 ohm of each
7.85 kohm segment (1.8%), against 0.11% in an R2 segment. The solver fits
each width's resistance against length from two probe lengths and then
checks every solved chain on the kit's model, which gives 2617.9 ohm for Rz
against 2618 ohm. The kit scales the head resistance with 1/w like the body,
so a width bias moves Rz as much as any other 0.5 um resistor and Rz / R2 by
only 0.002%.

model/rppd_segments.py declares every ratio that must share a width, and
tests/test_rppd_segments.py fails when the groups of one ratio differ in
width or a group is missing. The shifts for every drawn width 20 nm narrow
or wide come from `python3 model/rppd_segments.py --bias 0.02` at d9ee8a9
(kit model at tt, the solved segments, no layout). The earlier column is the
same computation on the groups of 0bd1aa0, with R2, Rz and Rpd at 1.0 um,
and for Rtap / R1 the figure of R1 at 1.0 um.

.. list-table::
   :header-rows: 1

   * - ratio
     - sets
     - -20 nm
     - +20 nm
     - with 1.0 um resistors
   * - Rtap / R1
     - full scale
     - +0.000%
     - +0.000%
     - +2.01%, -1.86%
   * - Rc / Rth
     - trim threshold
     - +0.000%
     - -0.001%
     - +0.000%, -0.001%
   * - R2 / Rc
     - trim threshold, kc against k2
     - -0.000%
     - +0.000%
     - -1.97%, +1.89%
   * - R2 / Rth
     - trim threshold
     - -0.000%
     - -0.000%
     - -1.97%, +1.89%
   * - Rz / R2
     - the loop filter's zero
     - +0.002%
     - -0.002%
     - +0.001%, -0.001%
   * - Rpd / R2
     - VG2's common mode
     - -0.000%
     - -0.000%
     - +0.000%, +0.000%

Each resistor alone moves by +4.07% and -3.76% at 0.5 um (+2.02% and -1.94%
at 1.0 um), which the trim takes up as part of RC.

The six R2 segments and the six Rz segments each stand p n p n p n between
two dummies of their own size, and the twelve Rpd segments likewise, with
their middle nodes on metal2 tracks above the row. A top track runs just
above its own columns. Rz's three heads are therefore joined about 3 um
above Rz, where a track at the cell's roof would have needed 250 um stubs
of metal1, about 35 ohm (1.3% of Rz) at the kit's typical sheet resistance.
The extraction carries no wire resistance, so the leaf's rows would not show
it. Note that Rz's current still runs along the vgp and vgn tracks from the
row's right end, about 17 ohm of metal2 (0.6% of Rz) if integrator 2 joins
those tracks at their pins on the left. The 1.0 um drawing had the same
path.

.. list-table::
   :header-rows: 1

   * - cell
     - area
     - drawn wiring
   * - ota1
     - 27,163 um²
     - 1,117 fF
   * - ota2
     - 42,747 um²
     - 564 fF
   * - bias
     - 28,942 um²
     - 356 fF
   * - cap_bank1
     - 12,479 um²
     - 484 fF
   * - cap_bank2
     - 13,732 um²
     - 504 fF
   * - tap_resistors
     - 28,308 um²
     - 2,021 fF (most of it resistor body, which the kit model already holds)
   * - int1_resistors
     - 3,491 um²
     - 238 fF (most of it resistor body)
   * - int2_resistors
     - 16,778 um²
     - 806 fF (most of it resistor body)
   * - trim_switch
     - 421 um²
     - 94 fF
   * - dummy_switch
     - 44 um²
     - 8.5 fF

OTA2 and the bias block are wide because their long rppd resistors (389 um in
OTA2's CM sense, 438 and 340 um in the bias divider) are drawn straight.

The rows of signoff/drawn.toml are the project's own limits, each on one
extracted leaf, worst over the four corners (`signoff run signoff/drawn.toml`
of the final tree):

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
   * - OTA1 phase margin in integrator 1 at code 31
     - ≥ 55 deg
     - 69.2 deg (ff_1p32V_m40C)
   * - OTA1 CMFB phase margin
     - ≥ 45 deg
     - 58.5 deg (ff_1p32V_m40C)
   * - OTA1 DC gain, gain-bandwidth with its load
     - ≥ 50 dB, ≥ 40 MHz
     - 55.2 dB, 60.3 MHz (ss_1p08V_125C)
   * - OTA2 phase margin, CMFB phase margin
     - ≥ 55 deg, ≥ 45 deg
     - 75.0 deg (ss_1p08V_m40C), 65.4 deg (ff_1p32V_m40C)
   * - OTA2 DC gain, gain-bandwidth with its load
     - ≥ 48 dB, ≥ 40 MHz
     - 51.3 dB, 54.6 MHz (ss_1p08V_125C)
   * - bias mirror, mean output against ibias_in; each output
     - within ±5%; 9 to 11 uA
     - +4.0%; 10.86 uA (ff_1p32V_m40C)
   * - bank code step, largest and smallest against the mean step
     - 97.5 to 102.5% of an LSB
     - 99.34 to 100.17% (both banks)
   * - virtual-ground plate parasitic against the bank at the same code
     - ≤ 10%
     - 8.58% (bank 1), 7.65% (bank 2), ff_1p32V_m40C
   * - worst tap against the mean of the 16; the same in 30 mismatch samples at tt
     - ≤ 0.1%; ≤ 0.4%
     - under 1e-9%; 0.246%
   * - R1 pair; R1 against its design value
     - within ±0.1%; within ±1%
     - 0%; -0.0008% (tt)
   * - R1 pair in 30 mismatch samples at tt, mean ± 3 sigma
     - reported
     - -0.489% to +0.592%
   * - R2, Rz, Rpd and Rth pairs; each pair's mean against its design value
     - within ±0.1%; within ±1%
     - under 1e-9%; +0.008% (tt)
   * - R2, Rz and Rpd pairs in 30 mismatch samples at tt, mean ± 3 sigma
     - reported
     - R2 -0.426% to +0.391%, Rz -1.335% to +0.850%, Rpd -0.348% to
       +0.337%
   * - threshold ratio R2 (1/Rc - 1/Rth) against design
     - within ±0.4%
     - -0.093% (ff_1p32V_m40C)
   * - threshold ratio in 30 mismatch samples at tt, worse side, mean ±
       3 sigma
     - reported
     - -1.854% to +1.751%
   * - trim switch Ron into Rth; leakage with en low
     - ≤ 1.404 kohm (1% of Rth); ≤ 10 nA
     - 1.02 kohm (ss_1p08V_125C); 0.75 nA
   * - dummy switch Ron against R1
     - ≤ 0.5%
     - 0.40% (ss_1p08V_m40C)

The int1_resistors rows and sizes come from `signoff run signoff/drawn.toml`
at 18a27f3, after R1 was redrawn at 0.5 um. On the same seeds the 1.0 um
drawing gave -0.648% to +0.748% for the R1 pair, and integrator 1's rows did
not move (OTA1's phase margin 71.38 deg at ff_1p32V_m40C, `signoff sim` of
integrator1_stability at 18a27f3).

The int2_resistors and threshold ratio rows and the leaf's size come from
`signoff run signoff/drawn.toml` at d9ee8a9, after R2, Rz and Rpd were
redrawn at 0.5 um. On the same seeds the 1.0 um drawing gave -0.596% to
+0.583% for the R2 pair, -1.731% to +2.206% for Rz, -0.409% to +0.384% for
Rpd and -2.272% to +1.912% for the threshold ratio (`signoff sim` of the
int2_resistors and threshold_ratio benches at bd44623, extracted leaf). Its
nominal threshold ratio read -0.082% at ff_1p32V_m40C.

The nominal tap and R1 match rows read zero because the segments are drawn
alike and wire resistance is not extracted. They catch a drawing or netlist
slip, and the mismatch samples give the spread. The drawing moved the
integrators a little against the schematic: at tt OTA1's phase margin in
integrator 1 is 75.9 deg against 80.4 deg, and each bank adds about 150 fF on
its virtual ground, half of it from the dummy ring and the channel wiring.

.. figure:: plots/leaves_layout.png

   The drawn leaves beyond the core (written by layout/plot.py,
   `make layout-plot`).
