Design review
=============

The plan was reviewed before design by reviewers who had no part in it and who
were given only the requirements and the plan. A second reading of the plan
added cases R2-1 and R2-2, and R3 was found while the blocks were designed. A
second review then read the landed first cut with the plan and found cases 12
to 18, whose fixes rebuilt the trim: the threshold now enters integrator 2, and
the comparator decides every trial against zero with its ordinary input pair.
Cases 19 to 21 were found while the model and its benches were built. A
third review read the built macro and found cases 22 to 27, and the drawing
of the leaves closed case 27. A fourth review read the drawn leaves, the
searched loop and the engine at its pins, and found cases 28 to 33. Case 33
is still open.
Each row gives the failing case, its severity, the fix taken (or the reason for
none) and the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The 8-tap FIR (3.5-period mean delay) with one NRZ tap into integrator 2
       and half a period of loop delay reached about 72 dB SQNR at -6 dBFS and
       went unstable one step beyond.
     - high
     - Series rppd Rz with the C2 bank puts a zero in the loop filter.
     - The loop study (`make loop-study`, model): at the FIR delay measured on the folded tap bodies (0.677 of a period) the seeded search's best point reads 79.5 dB worst with RC within 5%, and the chosen point 78.2 dB, against the 80 dB the plan asks (listed as unmet after four recorded attempts). The loop is stable with RC ±30%. The model bench's SNDR after trim: 77.1 dB worst, at ss_1p08V_125C (CI run, model).
   * - 2
     - VG2 near 0.45 V from integrator 1's outputs leaves OTA2's PMOS tail
       with no headroom at ss, 1.08 V, -40 C.
     - high
     - rppd pull-down resistors from each VG2 to ground.
     - integrator2_stability prints OTA2's tail margin; row ota2_tail_margin (+132 mV at ss_1p08V_m40C, schematic).
   * - 3
     - VREFP = 0.6 V leaves the PMOS reference switch with the magnitude of Vgs near that of Vth at
       ss, -40 C, and its Ron breaks the DC row.
     - high
     - VREFP = 0.9 V, VREFN = 0.1 V, Rdac = 1.6 R1, Rtap = 512 kohm.
     - Bench ref_switch_ron, row ref_switch_ron (1.05 kohm worst at ss_1p08V_125C, extracted, CI run), and loop_dc_corners.
   * - 4
     - A single-ended trim decision against a divider tap moves by about
       ±24% of RC with the output common mode across supplies, and comparator
       offset adds one for one.
     - high
     - Differential decision of integrator 1's output against a differential
       threshold from the reference divider.
     - Superseded by cases 13 and 14: integrator 2 subtracts the threshold, so the decision is differential and against zero. Trim bench, trim_rc_error at three corners and trim_rc_error_mismatch.
   * - 5
     - VTN + \|VTP\| exceeds 1.08 V at ss, -40 C, so mid-supply transmission gates
       and an NMOS StrongARM pair near 0.54 V barely conduct.
     - high
     - No series switch between OTA2 and the comparator. Both OTA outputs sit
       at 0.45 V, the comparator has PMOS input pairs, and every switch sits
       near a rail.
     - core_decision and comparator_decision at ss_1p08V_m40C and ss_1p08V_125C (3.34 ns and 1.94 ns, extracted core, CI run).
   * - 6
     - Overshoot-keeps-bit truncates, so the trimmed RC can land a whole LSB
       low, and the DAC switch Ron adds to that.
     - medium
     - Threshold half an LSB low so the search rounds, and a dummy always-on
       switch in series with each R1.
     - Trim bench, trim_rc_error at tt, ss_1p08V_m40C and ff_1p32V_m40C. Rth in integrator 2 sets the trip point half an LSB above nominal C1 (case 14).
   * - 7
     - The ramp never stops, so switch Ron and OTA lag enter the result.
     - medium
     - Balanced taps in reset and hold, a 5:3 pattern for exactly N clocks, and
       the decision one clock after the stop.
     - trim_logic checks the ramp length, the release before the ramp and the balanced pattern; the trim bench runs the search on transistors; fir_dac_balanced and fir_dac_five_three hold the two patterns' currents.
   * - 8
     - Integrator 2 is never reset, there is no overload recovery, and a code
       register reset to 0 or 31 lies outside the ±30% the loop holds.
     - high
     - Both integrators reset, integrator 2 through the whole search, release
       on one edge, overload reset on 16 equal bits, code resets to 16.
     - Loop study (recovery in 10 clocks); recovery bench on transistors at ss_1p08V_m40C with the extracted core, outside CI (`make recovery`, run again on this design): 4 overload resets during a 40-clock 1.2 FS step, settled 9 clocks after it, integrator 1 peaking at 0.69 V differential; trim_logic checks ovf, the resets and the code's reset value.
   * - 9
     - A 2 kHz 1/f corner for OTA1 needs about 10,000 um² per input device,
       and the pair's Cgs was left out of the feedback factor.
     - high
     - In-band noise of OTA1 at most 10 uV at 125 C after noise gain, with
       the pair near 450 um² per device and Cgs carried in the loop.
     - Noise bench (input_uv about 21 uV at 125 C, an estimate from .noise, schematic); integrator1_stability breaks the loop at the pair's gates, so Cgs is in the loop.
   * - 10
     - About 480 transistors at 1.4 s a clock make a 440-clock loop take about
       10 minutes, and 21 loop-length runs fill most of the CPU budget.
     - high
     - Loop runs load a code and weight 128 clocks after 32 to settle (64
       until the leaves were drawn; the weighted mean moved by 0.34% of full
       scale at most over 13 runs when the settling was cut), and the search
       runs only in the trim bench.
     - CPU table in the README: 10.9 to 13.4 minutes a loop run with eight runs sharing the machine (CI run of the drawn leaves).
   * - 11
     - The noise table had jitter, quantization and the resistors too low.
     - medium
     - Table corrected: 28 uV without jitter, 34 uV with.
     - The model bench with the .noise densities of each corner: 72.9 dB without jitter and 71.3 dB with 100 ps rms, worst at ss_1p08V_125C (CI run, model), so the margins are 4.9 dB and 5.3 dB.
   * - R2-1
     - The trim path and OTA2 drive the same comparator inputs. OTA2 stays
       powered during the search and holds those nodes, so the comparator sees
       only part of out1 minus the threshold and its offset decides the trials.
     - high
     - The StrongARM has separate trim input pairs for out1 and the threshold,
       selected by clocking their own tails. The trim threshold cell is now
       only a switched divider of the reference.
     - Superseded: the trim pairs decided 155 to 188 mV off (case R3) and were removed (case 13).
   * - R2-2
     - Shorting each integrator capacitor in reset joins the virtual ground to
       the output and takes the OTA inputs out of their common-mode range.
     - high
     - Differential reset: one NMOS joins the two virtual grounds and one joins
       the two outputs, never an input to an output. The outputs sit at
       0.45 V so that this NMOS conducts at ss, 1.08 V, -40 C.
     - The residual this reset left after a held ramp is case 15; reset_residual at every corner.
   * - R3
     - Found in design. The trim pairs compare (trp - thp) on one tail and
       (thn - trn) on the other, so the two pairs sit a whole held ramp apart
       in common mode (about 0.6 V and 0.3 V). Any gap between out1's common
       mode and the threshold's, and the pairs' different kickback, enter as
       offset: 155 to 188 mV at tt against the 3 mV budget.
     - high
     - The trim pairs were removed and the threshold is subtracted in
       integrator 2 (case 13).
     - Trim bench, trim_rc_error and trim_rc_error_mismatch.
   * - 12
     - The trim bench and the threshold both aimed at 40 kohm x 6.0 pF
       (240 ns) against the loop study's 229.8 ns, and the bench took R1 C1 as
       Rtap C1 over an assumed 12.8 where the kit gives 12.88. The bench's
       ±5% window really spanned -1.4% to +9.0%.
     - high
     - The nominal is read from model/coefficients.txt, component values from
       the SPICE .param lines, and the trim bench measures R1 C1 at the found
       code through the real R1 and its dummy switch.
     - Trim bench, trim_rc_error: -0.45% (tt), -0.61% (ss_1p08V_m40C), +1.11% (ff_1p32V_m40C) in the CI run, schematic with the extracted core.
   * - 13
     - The StrongARM's trim pairs compared (trp - thp) and (thn - trn) on two
       tails and left 4.8 mV sigma even at matched common mode.
     - high
     - Integrator 2 subtracts the threshold, and the comparator's signal pair
       decides against zero. The trim pairs, trim_mux and the trim clock gate
       are gone.
     - trim_rc_error_mismatch, three mismatch samples at tt: -0.66%, +1.33% and +1.16% in the CI run.
   * - 14
     - The NRZ tap alone as the threshold fixes it at 0.8 V R2 / Rc, which
       needs a ramp of 21.2 clocks, and ties the trim to the loop coefficient.
     - high
     - A threshold pair Rth of 300 kohm, drawn 0.5 um wide like Rc, driven
       by two trim_switch cells only while trim_th is high, sized for N = 16
       and a trip point half an LSB above nominal C1.
     - fir_dac_rth (Rth current against 0.4 V / Rth): -0.27% at tt in the CI run, schematic; trim_rc_error.
   * - 15
     - The differential reset left OTA1 without differential feedback, so its
       Miller capacitors carried 25 to 75 mV of a trial into the next.
     - high
     - rst input on ota1 and ota2 with an NMOS between the first-stage
       outputs, and integrator 1's reset switches widened to 48 um.
     - reset_residual after a held ramp and the engine's two reset clocks,
       every corner: 0.22 mV worst (ss_1p08V_m40C) in the CI run, schematic. Without MRST it was 12.5 mV at tt and 41 mV at ss_1p08V_m40C.
   * - 16
     - Integrator 2 released while Q0 still carries the ramp pattern
       integrates the NRZ tap's opposite sign, and a reset before the decision
       edge loses the decision.
     - medium
     - The engine holds the balanced pattern for one clock (Settle) before it
       releases integrator 2 with trim_th for four clocks, and keeps both
       through the decision edge.
     - trim_logic checks that Q0 has settled before integrator 2 is released,
       the trim_th window and the release through the decision edge (logic_bench,
       0 failures); the planted fault trim_ramp_one_late is caught there.
   * - 17
     - integrator2_stability loaded VG2 with an old Rc of 114.7 kohm, and the
       fir_dac bench printed figures that no row held.
     - medium
     - Benches read component values from the design's files. Rows hold the
       balanced, 5:3, NRZ and Rth currents of the FIR DAC.
     - ota2_tail_margin +119 mV at ss_1p08V_m40C with the design's Rc (CI run); fir_dac_balanced, fir_dac_five_three,
       fir_dac_nrz and fir_dac_rth: balanced within 1e-7 % of a tap at every corner, the others -0.18%, -0.95% and -0.27% at tt (CI run, schematic with the extracted switches).
   * - 18
     - With the transistor loop inside the model bench, a model fault would
       rerun four loop runs and push CI past 45 minutes.
     - medium
     - The agreement gets a bench of its own, and the model-moving fault aims
       at the model bench.
     - The agreement bench runs once at each corner (11.0 to 13.5 minutes), and the planted fault cap_bank2_bit2_multiplier reruns only the model bench (3.5 minutes for all three faults in the CI run).
   * - 19
     - The kit's rppd model lumps each resistor's capacitance at its ends, so
       the block runs measure FIR_DELAY at 0.34 to 0.80 ns, and neither the
       model nor the transistor loop sees the taps' distributed lag of about
       8 ns.
     - medium
     - None in the circuit. The loop study carries the lag (FIR taps 0.75 of a
       period after the sampling edge) and reaches 79.3 dB with RC within 5%.
       The datasheet states the limit of the model.
     - The loop study (`make loop-study`); the agreement bench compares the
       model with the transistors, which share the lumped model.
   * - 20
     - A jitter draw earlier than the taps' own delay gave the model a
       negative delay, which Verilog wraps round, so that tap change was lost
       (59.6 dB with jitter at ff_1p32V_m40C).
     - medium
     - Such a draw holds the change at the clock edge.
     - sndr_jitter at ff_1p32V_m40C: 74.4 dB (CI run, model).
   * - 21
     - The SNDR hardly moves with OTA1 faults: its fixed loads at 0.13 um,
       its pair at a tenth of its width or its Miller capacitors ten times too
       large left 70.7 to 75.6 dB, because the loop keeps its noise shaping
       down to about 16 dB of OTA1 gain. A slip that the trim does not see is
       needed to move the model's row.
     - low
     - The planted model fault is cap_bank2's bit 2 capacitor typed m=40 for
       m=4, which integrator 1's search can't correct.
     - On the first coefficients the fault cap_bank2_bit2_multiplier failed
       sndr_model (64.1 dB at ss_1p08V_125C). On the new coefficients it
       leaves 73.7 dB worst (model bench with the patch, `signoff sim`),
       because integrator 2 only sets the quantizer's sign and a C2 error
       moves only the zero. It stands in signoff/pending as a listed miss
       until a slip that fails the row is found.
   * - 22
     - The overload watch counted 16 equal bits, but a stable loop makes 18 at
       0.85 FS DC and 32 to 37 for a 0.9 FS sine with RC 7% to 30% low. At
       0.85 FS DC the model gave 90 resets in 2,048 clocks at tt and read
       0.681 FS. The 5-bit run counter could not hold a longer limit.
     - high
     - Run limit 48 from the clipped loop study (longest run 37 with RC over
       the trimmed range and its drift), counter width from the limit. The
       loop study and the model clip each integrator at its OTA's measured
       range. The loop benches' engine bridge now has one threshold, because
       its unknown band made Icarus count two clock edges a period.
     - Rows model_dc_large_resets, model_dc_large_mean and
       model_sine_large_resets at every corner (no reset, means within -0.07% of full scale, CI run of c8c7e39, model); trim_logic's
       cases at the limit less one and at the limit; `make recovery` at
       ss_1p08V_m40C (one reset, settled 24 clocks after an 80-clock step);
       `make loop-large-input` at ff_1p32V_m40C (no reset, +0.14% of full
       scale).
   * - 23
     - start was taken as a level, so a start held high for 600 clocks ran
       five searches and set the code back to 16 each time.
     - medium
     - The engine starts a search on the rising edge of start.
     - trim_engine_tb holds start high through a search and four searches'
       time after it: one search, done high, code held (logic_bench, 0
       failures in the CI run).
   * - 24
     - supply_current read only the transistors (567 uA), while the engine is
       clocked through conversion and its clock-gate cells are not used by
       the kit's stock flow.
     - medium
     - No clock gate. The bench supply adds the routed engine's power from
       OpenROAD at typical and 25.6 MHz, with activity from its gate netlist
       driven through a conversion by the model's bitstream.
     - supply_current on supply.total_ua: 643.3 uA, of which the engine 76.4 uA (CI run of c8c7e39).
   * - 25
     - Integrator 2 swung 0.71 to 0.92 V differential at 0.5 FS in the loop
       bench against ±0.6 V.
     - medium
     - New loop coefficients from a seeded search, then C2 up and Rz down by
       3.7, which leaves every decision unchanged. The compare window M went
       from 4 to 17 clocks so that the comparator's offset term keeps its
       budget, and the ramp from 16 to 9 clocks for the smaller C1, with Rth
       re-centred at 140.4 kohm.
     - Row int2_swing on the loop bench's runs (0.306 V worst, CI run, schematic with the extracted core); trim_rc_error and
       trim_rc_error_mismatch. At 0.85 FS DC on transistors integrator 2
       still peaks at 0.927 V (ff, untrimmed code), past OTA2's linear range,
       which stands in signoff/pending.
   * - 26
     - The plan's CPU figures were a third of those measured, and each
       extracted leaf adds nodes.
     - medium
     - The CPU table carries measured figures, the loop-length rows run
       first, and every bench's time limit is at least half again its
       slowest run in CI.
     - The README's CPU table and the CI run's wall time. With every leaf
       drawn, the merged extractions (parallel fingers and units joined,
       capacitor-only nodes held to vss) bring a loop time point from 42 ms
       to 23 ms against 21 ms for the schematic. The clean-clone CI run of
       the drawn leaves took 49.3 minutes (3.9 s a clock at tt), over the 45
       minutes and the 3.3 s ceiling, and both stand in signoff/pending.
   * - 27
     - Cutting a resistor into series segments changes its value through the
       kit model's head and bend terms.
     - low
     - Rtap (4 segments of 251.785 um), Rth (4 of 68.845 um) and Rc (2 of
       58.675 um) are straight series segments, and every drawn length is
       solved on the kit's model at tt by model/rppd_segments.py (Rtap
       511,998 ohm against 512,000). The block runs now show the taps' lag
       (FIR_DELAY 6.68 ns at tt against 0.34 to 0.80 ns before), and the loop
       study reads it from model/dac_delays.txt.
     - tests/test_rppd_segments.py checks the schematics against the solved
       lengths; the fir_dac rows on the tap, NRZ and Rth currents; the rows
       tap_resistors_match, int1_resistors_pair and threshold_ratio of signoff/drawn.toml on the
       extracted leaves.
   * - 28
     - The agreement, supply and sine benches wrote their loop decks with the
       engine named through $ROOT. ngspice lower-cased the d_cosim line,
       Icarus could not open the file, and the loops ran with the engine's
       bridges undriven. At ff_1p32V_m40C the agreement's loop read
       0.48894 FS and passed model_agreement at +0.913%.
     - high
     - The command benches copy the engine into their run folder and name it
       there (benches/loop_run.py). Every loop run that a bench starts, the
       plain decks' post scripts included, fails when its log shows an
       unloaded or mismatched co-simulation.
     - tests/test_cosim.py feeds a loaded and an unloaded ngspice log to the
       check. In the CI run of c8c7e39 the agreement reads +0.096% at
       ff_1p32V_m40C (0.49712 FS on transistors against 0.49808 FS on the
       model) and +0.433% worst (ss_1p08V_m40C), and the supply bench
       566.9 uA for the transistors (extracted leaves).
   * - 29
     - R1 is drawn 1.0 um wide and the taps 0.5 um, so a width bias of
       ±20 nm, which no kit corner varies, moves Rtap / R1 and the full
       scale by about 2%.
     - medium
     - R1 is drawn 0.5 um wide like the taps, as three parallel straight
       segments of 236.03 um a side, solved on the kit's model by
       model/rppd_segments.py and interleaved p n p n p n between dummies.
       The taps' own segment would take 16 in parallel and 5 in series a
       side (512 / 40 = 64 / 5), so R1 has a length of its own with nearly
       the taps' share of head resistance. model/rppd_segments.py declares
       Rtap / R1 and Rc / Rth as ratios that must share a width. With every
       width 20 nm off, Rtap / R1 moves by under 0.001% (`python3
       model/rppd_segments.py --bias 0.02`) against +2.01% and -1.86% before.
       R2, Rz and Rpd are drawn 0.5 um wide as well, three parallel
       segments a side (261.965 um for R2, 15.19 um for Rz, two series steps
       of 248.495 um for Rpd), so every resistor of int2_resistors shares
       the taps' width. R2 / Rc, R2 / Rth, Rz / R2 and Rpd / R2 are declared
       beside Rtap / R1 and Rc / Rth. Before, R2 / Rc and R2 / Rth moved by
       -1.97% and +1.89%, which the trim turned into an error of about 2% in
       the trimmed R1 C1 (datasheet, Drawn leaves).
     - tests/test_rppd_segments.py fails on a ratio whose groups differ in
       width (a known mixed-width case) or lack a group. Runs of 18a27f3 on
       the extracted leaf: int1_resistors_pair 0% and int1_resistors_value
       -0.0008% at tt (four corners); int1_resistors_pair_mismatch, 30
       samples at tt, mean ± 3 sigma -0.489% to +0.592% against -0.648% to
       +0.748% for the 1.0 um drawing on the same seeds; input_noise
       21.807 uV against 21.808 uV (ss corners at 125 C); loop_dc_typical
       -0.385% of full scale at tt, as in the CI run, and -0.385%, -0.240%
       and -0.288% in the three tt mismatch samples of loop_dc_corners
       (`signoff sim signoff/ctdsm.toml loop --corner tt_1p20V_27C`).
       With R2, Rz and Rpd at 0.5 um (d9ee8a9), `python3
       model/rppd_segments.py --bias 0.02` moves every declared ratio by at
       most 0.002% (Rz / R2, whose heads are 1.8% of each segment), and Rz
       alone by +4.07% and -3.76%. On the extracted leaf at the four corners
       int2_resistors_pair reads under 1e-9%, int2_resistors_value +0.008%
       at tt and threshold_ratio -0.093% worst (ff_1p32V_m40C). In 30
       samples at tt, mean ± 3 sigma, the R2 pair reads -0.426% to +0.391%
       against -0.596% to +0.583% for the 1.0 um drawing on the same seeds,
       Rz -1.335% to +0.850% against -1.731% to +2.206%, Rpd -0.348% to
       +0.337% against -0.409% to +0.384% and the threshold ratio -1.854% to
       +1.751% against -2.272% to +1.912%. integrator2_stability passes at
       its four corners (worst phase margin 79.8 deg at ss_1p08V_m40C, CMFB
       66.6 deg at ff_1p32V_m40C, against 75.9 deg and 66.9 deg with the
       int2_resistors drawing of 0bd1aa0 in the same bench), input_noise reads 21.807 uV at
       ss_1p08V_125C with the noise bench's R2 drawn as the leaf's, and the
       trim bench at tt (`signoff sim signoff/ctdsm.toml trim --corner
       tt_1p20V_27C --samples 0`, merged extraction) finds code 14 in both
       passes with trim_rc_error +0.227% and offset terms under 0.001%.
       DRC and LVS pass in `signoff run signoff/drawn.toml`.
   * - 30
     - The extraction leaves each rppd body as a node that touches only
       capacitors, so the couplings between neighbouring tap bodies (about
       22 fF a tap) never load a resistor, and FIR_DELAY reads short.
     - medium
     - The merge finds each rppd body in Magic's .ext device line and splits
       the body's couplings half to each terminal of its resistor (a quarter
       to each terminal pair between two bodies). The body keeps its
       capacitance to vss, which then loads nothing, because the kit's rppd
       carries it and signoff refuses a given extraction with under half of
       Magic's capacitance. The folded couplings put a spike into the summing
       node at each edge that passed half the step first, so the step delay
       is now read at the last crossing before the next edge.
     - tests/test_merge_parallel.py (known halves and quarters on named
       terminals, inconsistent .ext and netlists) and
       tests/test_model_blocks.py (a spike ahead of the step). The dac block
       run at tt (make model/dac_delays.txt, extracted leaves) reads
       FIR_DELAY 6.76 ns on the old merge and 6.93 ns on the folded one
       (0.677 of a period). The search again at that delay (make loop-study,
       model/loop_study.txt, model) finds 79.5 dB at best, and the chosen
       point reads 78.2 dB (model/loop_study_measured.txt), so
       loop_study_sqnr stays in signoff/pending.
   * - 31
     - With N = 9 and M = 17, integrator 1 stays free for about 19.5 clocks
       while OTA1's offset drives Vos (1/R1 + 8/Rtap) into C1, against a
       9-clock ramp: about 2.8% of RC per mV. OTA2's offset enters with a
       gain of 2.585 at VG2, and the comparator's adds to integrator 2.
       Mismatch samples 1 to 8 of the trim bench at tt gave codes 12 to 15
       and RC errors from -3.55% to +2.39% (sigma 2.05%, 3 sigma near 6.2%).
     - medium
     - The engine searches twice, the second time with the forced taps
       inverted: integrator 1 ramps negative, Q0 = 0 reverses the NRZ tap, and
       the trim_switch pair takes Q0 and QB0 as data, so the threshold
       reverses with it. A trial of the second pass keeps its bit on cmp = 0.
       Each offset moves the two passes' trip points apart by equal amounts,
       and the engine loads the mean of the two codes, ties to the even code
       (under 1 LSB of rounding for any offset). The search takes 312 clocks.
     - The offset case of tb/trim_engine_tb.sv (2 mV on OTA1 and 8 mV on
       OTA2 in the model move single passes by 3 to 4 codes each way, and the
       mean stays within one code of the offset-free search); the trim bench
       prints both passes' codes and the offset terms; trim_spread, 30
       mismatch samples at tt and ss_1p08V_m40C outside CI (runs/outside_ci.toml,
       `make trim-spread`). With 22 figures at each corner (two seeded
       draws, stopped short of 30; two ss samples stopped with 'timestep too
       small') the RC error stays within -0.06% to +0.56% and -2.87% to
       +2.04% (mean ± 3 sigma -0.3% to +0.8% and -3.7% to +4.1%), and OTA1's
       and OTA2's offsets show sigmas of 0.34 and 1.23 mV at tt (extracted
       leaves; the datasheet's trim section).

   * - 32
     - The loop rows run at code 16, so no row read the loop at the code the
       chip converts with, and the datasheet gave no offset or gain error.
     - medium
     - Row loop_dc_converting on the agreement bench's transistor loop at the
       model's search code, every corner. Offset and gain error from -0.5, 0
       and +0.5 FS at tt and ff_1p32V_m40C with 256 weighted clocks, outside
       CI (`make dc-accuracy`).
     - loop_dc_converting (-0.481% worst, at ss_1p08V_m40C with code 6, CI
       run of c8c7e39, extracted leaves); the datasheet's DC accuracy table
       (offset 0.000% and -0.012% of full scale, gain error -0.45% and
       -0.42% with the triangle window, tt and ff_1p32V_m40C).
   * - 33
     - CI took 45.9 minutes on 8 cores and 285.6 CPU minutes, 76% of it in
       the 18 loop-length runs at 3.9 s a clock.
     - medium
     - Open. The loop's cost is to come down to 2 s a clock at tt.
     - ci_wall_time and loop_seconds_per_clock stand in signoff/pending. The
       two-pass trim (case 31) took CI to 52.7 minutes and about 325
       run-minutes.
   * - 34
     - The datasheet's largest DC input, 0.89 FS, was the model's; on
       transistors at tt it trips the overload watch repeatedly from enable.
     - medium
     - The datasheet gives 0.85 FS DC.
     - `make loop-large-input` (ff_1p32V_m40C, schematic with extracted core).

Among the fourth review's low-severity findings, the engine's phase counter
advanced every clock through conversion. It now holds in the Convert state, and
tb/trim_engine_tb.sv checks that it does not move over the conversion clocks
of its run.

Crossing runs
-------------

Each block's shortest bench was run once outside CI with `make crossings`
(runs/outside_ci.toml, schematic except the drawn comparator, latch and
reference switch, which are extracted) at three crossings: ff at 1.08 V and
125 C with bcs passives, ss at 1.08 V and -40 C with bcs passives, and ff at
1.32 V and -40 C with wcs passives. No block stopped working.

.. list-table::
   :header-rows: 1

   * - bench
     - ff_1p08V_125C
     - ss_1p08V_m40C_bcs
     - ff_1p32V_m40C_wcs
   * - comparator, decision_ns
     - 0.97
     - 3.34
     - 0.61
   * - integrator1_stability, phase and CMFB margin (deg)
     - 67.0, 64.4
     - 64.8, 67.3
     - 62.5, 75.4
   * - integrator1_stability, tail margin (mV), OTA current (uA)
     - 321, 356
     - 170, 348
     - 502, 361
   * - integrator2_stability, phase and CMFB margin (deg)
     - 78.7, 65.2
     - 75.5, 73.7
     - 78.9, 86.7
   * - integrator2_stability, tail margin (mV), OTA current (uA)
     - 258, 173
     - 119, 169
     - 450, 175
   * - reset_residual (mV)
     - -0.004
     - +0.050
     - -0.0004
   * - ref_switch_ron (kohm)
     - 0.66
     - 1.00
     - 0.69
   * - fir_dac, balanced pattern (% of one tap), tap current against nominal
     - 0.000, +8.7%
     - 0.000, +11.9%
     - 0.000, -8.3%
   * - bias, supply (uA)
     - 33.1
     - 32.3
     - 34.1

Two rows that hold at the typical corner alone read outside their bars here,
as expected. OTA1 draws 361 uA at ff, 1.32 V against the 360 uA budget, which
the specification sets at 1.2 V and 27 C. The FIR DAC's absolute currents
follow the rppd corner (about ±10%), which the trim's bank absorbs, so
fir_dac_five_three, fir_dac_nrz and fir_dac_rth read 8 to 12% off their
nominal design values there while every ratio holds.
