Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.

Loop study
----------

* A random search of the loop coefficients with only the linearised NTF as a
  guide found points near 85 dB SQNR that were unstable with RC 30% low and at
  0.8 FS. Their NTF poles sat just outside the unit circle and only the 1-bit
  quantizer held them. The search now requires pole radii below 0.995 at
  quantizer gains 0.5 to 2 and a bounded time-domain run at 0.8 FS with RC at
  0.7, 1.0 and 1.3.
* With each integrator clipped at its OTA's output range (0.923 V and
  0.914 V differential, benches/ota_range.sp at tt), the first cut's
  coefficients fell from 75.8 dB to 55 dB at -6 dBFS. Integrator 2 reached
  about 1.0 V including the step that each NRZ edge puts across Rz, so OTA2
  clipped at every large excursion. C2 was raised and Rz lowered by one
  factor (3.7 for the searched point), which leaves the bits unchanged and
  keeps integrator 2 within 0.31 V at 0.5 FS and 0.82 V at the largest
  inputs.
* With the NTF pole radius checked at fixed quantizer gains, the search
  moved k2 and kc up together to the edge of its box, because a common scale
  of the two only shifts the gain axis and so eased the check. The gains are
  now referred to the quantizer's effective gain at -6 dBFS, k2 is held
  while kc is searched, and the scale of integrator 2 is set after the
  search from its swing.
* The search's SQNR moved by up to 1.5 dB when a point was rounded to three
  digits, so the best of the quick 8192-clock measure was partly chance. The
  finalists are rounded first and then measured on 16384 clocks.

OTAs and integrators
--------------------

* OTA1's nulling resistor of 600 ohm gave 41 degrees of phase margin at tt.
  A resistor of 1.5 to 1.8 kohm, a wider second stage and 1.5 pF of Miller
  capacitance give 64 to 78 degrees over the corners.
* The common-mode loop opened at the CMFB amplifier's gate showed a phase of
  +260 degrees at ss, -40 C, because the opened circuit has right-half-plane
  poles through the integrator's own common-mode path. The loop is now opened
  at the OTA outputs, which measures the whole output common-mode loop.
* A zero pair near 45 MHz in the common-mode loop made the unwrapped phase slip
  by 360 degrees. The margin is now read as the angle to -1 at each unity-gain
  crossing, with a Nyquist winding test, and a test covers the case.
* Small first-stage NMOS loads put OTA1's own in-band noise near 20 uV. Each
  load was split into a long fixed share (54u/6u) and a degenerated CMFB share
  (8u/2u), which brings it to about 10 uV.
* Large load gates on the CMFB node made the common-mode loop unstable. The
  CMFB now drives only half of the load current.
* At ff, 1.08 V, 125 C the second stage's loads left saturation (42 dB gain,
  output common mode 0.425 V). The second-stage NMOS was resized to 24u/0.18u,
  which gives 52.5 dB and 0.451 V.
* When Rz grew to 23.4 kohm, integrator 2's phase margin fell to 55 degrees at
  ff because of the input pair's Cgs behind Rz. A 60u/0.5u pair and a 4 kohm
  nulling resistor restore 68 degrees.
* With an input applied, the differential reset left a residual in proportion
  to the input (41 mV for 50 mV at ss, -40 C with 4 um switches). Switches of
  16 um in integrator 1 and 8 um in integrator 2 reduce it to 21 mV and 60 mV.
* The differential reset also leaves a residual after a held ramp, with zero
  input. At tt, integrator 1 held at 82 mV still shows 6.7 mV after two clocks
  of reset, 3.9 mV after four and 2.3 mV after six, a decay of about 144 ns
  (deck run by hand on the schematic). With both virtual grounds and both
  outputs shorted, OTA1 has no differential feedback, and the state of its
  Miller nodes drives current through the output switch until it leaks away.
  In the trim search this is 25 mV at tt and 75 mV at ss after a 0.3 V ramp,
  which moves every trial after the first. Fix: ota1 and ota2 got an rst
  input with an NMOS (MRST) between their first-stage outputs, so the Miller
  capacitors are cleared too. The first-stage outputs sit near 0.5 V, where an
  NMOS with its gate at VDD still conducts at ss, 1.08 V, -40 C and a PMOS
  would not. Before MRST the residual one clock after release was 12.5 mV at
  tt and 41 mV at ss_1p08V_m40C (reset_residual deck, schematic).
* With MRST in place the residual was still 5.3 mV at ss_1p08V_m40C. The 16 um
  output switch, near 0.45 V with body effect, had a time constant of about
  20 ns against the two series C1 banks, so two clocks of reset were not
  enough. Integrator 1's reset switches are now 48 um, which leaves 0.22 mV
  and moved OTA1's phase margin by under 0.3 degrees.
* integrator2_stability loaded VG2 with a retyped Rc of 114.7 kohm, the value
  for an NRZ weight of 0.545, so ota2_tail_margin read about 13 mV optimistic.
  The deck now builds Rc from fir_rc, the .param of spice/fir_dac.sp.

Quantizer, reference switches and FIR DAC
-----------------------------------------

The first four entries concern the StrongARM's trim pairs, which were later
removed when the trim decision moved into integrator 2 (see the trim section).

* Idle trim pairs still joined the StrongARM's internal nodes with their tails
  off, which slowed and biased signal decisions (0.84 to 1.05 ns at tt).
  Transmission gates that conduct only while clk_trim is high now join the trim
  drains to those nodes, and the trim drains are reset with the rest.
* Four trim devices on one tail decided the same way for ±1 mV under a 0.1 to
  0.3 V held ramp, because the device currents are not linear. The trim input
  then became two pairs, (trp, thp) and (thn, trn), each on its own tail.
  Those decided 155 to 188 mV off, which led to the trim through integrator 2.
* Trim gates of 64 um² (L = 4 um) kicked their inputs by 0.1 to 0.3 V at each
  edge. They were reduced to 32 um² with L = 1 um, which did not remove the trim
  offset.
* Trim tails that stayed on dumped the precharged trim drains onto the signal
  nodes, and the latch decided at once on that charge. The change was reverted.
* In an ngspice control block, `<` inside `let` is an input redirect. It wrote
  a file and made a comparison wrong. The benches use `lt` and `gt`.
* Taps 1 um wide gave an RC of 142 ns and a 24 ns current lag. They are 0.5 um
  wide with five bends: 49 ns of RC and about 8 ns of lag, which the loop study
  carries as a later FIR edge.
* The first drawn StrongARM had all its metal3 columns at one edge, one track
  a net. Its wiring was lopsided (clkb to dn 7.3 fF against clkb to dp 1.5 fF,
  clk to inp 1.06 fF against clk to inn none), and the extracted comparator
  never decided at ss. The cell is now mirror-symmetric about its centre line,
  each net paired with its twin on half-tracks.
* With columns at both edges and the twin bridges above the top rail, dp and
  dn carried about 57 fF of wiring each and the extracted decision took
  5.57 ns at ss_1p08V_m40C. Columns next to the centre line and bridges over
  the rows brought this to 27 fF and 3.9 ns.
* The extracted comparator then decided wrong at tt, because the inn column
  ran longer beside the clk column (0.58 fF to inn against 0.48 fF to inp).
  The column order now puts the supplies between the input twins and the
  clocks.
* A residual offset of about 0.6 mV remained at tt. The two bridges of a pair
  crossed the rows at different heights over different metal, and swapping
  the heights swapped the sign. The bridges now swap heights at the centre
  line, and the offset is below 0.3 mV (tt deck with 0.3 mV and 0.1 mV
  overdrive, run by hand on the extracted core: right at 0.3 mV).
* The first drawn StrongARM failed latch-up rule LU.a, because four PMOS rows
  ran more than 20 um from the only n-well tie. A second tie row sits under
  the last PMOS row.
* Short metal2 tracks and metal3 columns that meet one via broke the minimum
  area rules (M2.d, M3.d). Both now have a minimum length.

Trim engine, threshold and bias
-------------------------------

The threshold entries concern the reference divider and sel_trim, which the
trim through integrator 2 replaced.

* The engine counted about two rising edges a clock in the first co-simulation.
  The bridge's unknown band between in_low and in_high was taken as the cause
  (0 to x to 1 counts as two edges in Icarus), though a small deck did not
  reproduce the double count. One threshold at VDD/2 made the ramps 16 clocks
  long.
* The shift register's force mux is combinational, so the taps followed
  tap_force on the same edge that released integrator 1. A Release state now
  frees integrator 1 one clock before the ramp.
* The threshold fell from 0.322 V to about 0.2 V because the comparator fired
  every clock into an 800 kohm divider. sel_trim now gates exactly one decision a
  trial, busy enables the divider, the divider is 50 kohm and its taps are
  decoupled.
* A 1 pF decoupling capacitor on one threshold tap against 6 pF on the other
  gave a differential kick and a trip point below -35 mV. Both taps now have
  2 pF.
* The bias mirror at L = 2 um ran 10% high because the drain voltage set the
  current. It is now 4/8 um.
* At ss the bias input current halved because the enable switch at the diode's
  drain barely conducted. The enable switches now sit at the sources, one
  matched switch in each branch.
* The engine took start as a level outside the search. Held high for 600
  clocks, it ran five searches, done was high for four clocks in all, and each
  restart set the code back to 16. The engine now starts a search on the rising
  edge of start, and its bench holds start high through a search and four
  searches' time after it.

Trim through integrator 2
-------------------------

* R1 C1 was taken from the tap ramp as Rtap C1 over an assumed Rtap/R1 of
  12.8, where the kit gives 12.88, and the nominal was 40 kohm times 6.0 pF
  (240 ns) against the loop study's 229.8 ns. The trim bench now reads the
  nominal from model/coefficients.txt and measures R1 C1 at the found code by
  driving a step through the real R1 and its dummy switch.
* The threshold from the design equation (about 312 kohm for Rth) put the
  trip point at +0.4% of RC instead of the intended half LSB (+0.97%) in a tt
  search, because integrator 1 holds about 1.4% less than the ideal ramp
  (finite OTA gain and switch resistance). Rth is drawn at 300 kohm, which
  puts the trip at a held Vo1 of about 0.330 V at tt and ff.
* When C1 fell to 3.181 pF the ramp was cut to N = 9 clocks, and Rth
  (142.5 kohm) was first sized with the 1.4% shortfall of the 16-clock ramp.
  The trim then tripped at a held Vo1 of 0.3343 to 0.3350 V at tt, ss and ff,
  about 1.2% of RC below the intended half LSB, and found codes 1.5% to 2.2%
  low. The shorter ramp loses about 2.5%, and Rth is now 140.4 kohm.
* The first search deck ran at reltol 1e-4 with a 1 ns step and took about
  13 CPU minutes, over its 8-minute budget. It now runs at reltol 2e-3 with a
  2 ns step, in 7.5 to 8 CPU minutes. On the first trial integrator 2's level
  agreed with a reltol 1e-3 run to within 4 uV. The R1 C1 decks run without
  that option.
* With N = 9 and M = 17, integrator 1 stays free for about 19.5 clocks up to
  the middle of the compare window, while OTA1's input offset drives
  Vos (1/R1 + 8/Rtap) into C1, against a ramp of 9 clocks. One millivolt
  moves the trimmed RC by about 2.8%. OTA2's offset enters with its gain of
  2.585 at VG2, and the comparator's adds to integrator 2. Mismatch samples 1
  to 8 of the trim bench at tt found codes 12 to 15 and RC errors from -3.55%
  to +2.39% (sigma 2.05%, so a 3 sigma near 6.2% against the 5% limit). The
  engine now searches twice. The second pass inverts the forced taps, so
  integrator 1 ramps negative and Q0 = 0 reverses the NRZ tap and, through
  the trim_switch pair's data inputs, the threshold. Every offset then moves
  the two passes' trip points apart by equal amounts, and the engine loads
  the mean of the two codes. The search takes 312 clocks instead of 157.
  On the same seeds at tt (samples 1 to 18 of build/trim_spread_tt_1p20V_27C,
  extracted leaves) every sample found code 14, +0.01% to +0.56%, where one
  pass had found codes 12 to 15.

Modulator
---------

* The first whole-loop run took about 7 s a clock at reltol 1e-4, so a 196-clock
  loop run would take over 20 minutes. At reltol 1e-3 the first 55 clocks at tt
  gave the same bitstream bit for bit, and the loop bench runs at 1e-3.
* With the NRZ weight at 0.545, the first signoff run held the transistor loop
  in a 31-clock limit cycle at 0.5 FS: bursts of ten ones between stretches of
  alternating bits. At tt without mismatch it died out after about 130 clocks
  (-1.35% of full scale over the weighted window); in one mismatch sample it
  lasted the whole run (-7.07%). The loop study's pole radius at a quantizer
  gain of 0.25 was 0.999, and a DC input near half of full scale drives the
  1-bit quantizer to such low gains. The NRZ weight is now 0.8 (Rc = 78.1 kohm),
  which keeps the radius at 0.975 or less from a gain of 0.25 to 2, for 3 dB
  less SQNR.
* With a 2 ns step limit at reltol 1e-3, two of the twelve mismatch runs of the
  loop stopped with 'timestep too small' on a rising clock edge. A 0.5 ns limit
  passed the same sample (about 10% more run time), and so did reltol 1e-4 at
  twice the run time. The loop bench uses the 0.5 ns limit.
* The loop benches' bridge into the engine had an unknown band between 0.3 and
  0.7 VDD, so Icarus saw each clock edge as 0 to x to 1 and counted two rising
  edges. The trim bench already used one threshold for this reason, but the
  loop fixture did not. It showed once the run limit rose to 48: the first
  `make recovery` and `make large-input` runs on the new coefficients asserted
  ovf after 24 equal bits (at 0.85 FS DC and ff, nine resets and -8.5% of full
  scale). A short deck with a constant comparator input gave ovf after 27
  clocks with the band and 47 with one threshold at VDD/2, which every loop
  bench now uses. The same run showed that RUN_LIMIT = 48 with the old 5-bit
  run counter never fired at all (a 1.2 FS step held 80 clocks gave no reset),
  because the counter stops at 31. The counter now takes its width from the
  limit.
* The agreement, supply and sine benches ran their transistor loops without
  the trim engine. benches/loop_fixture.sp names the engine's Icarus build as
  `$ROOT/build/trim/trim_engine.vvp`, and signoff writes that path out for the
  plain loop decks. The command benches instead set ROOT in the environment
  and left the name to ngspice, which lower-cases the d_cosim line, so Icarus
  was asked for `$root/...` and printed "Unable to open input file". ngspice
  only warned ("mismatched XSPICE/co-simulator input counts: 10/0") and ran on
  with the engine's bridges undriven, so the code buffers and the tap force
  lines floated. At ff_1p32V_m40C the agreement's loop made runs of 16 to 18
  equal bits and read 0.48894 FS, which passed model_agreement at +0.913%. The
  command benches now copy the engine into their run folder and name it there
  (benches/loop_run.py), and every loop run that a bench starts, the plain
  decks' post scripts included, fails when its log shows an unloaded or
  mismatched co-simulation (measure/cosim.py, tests/test_cosim.py).

Model and flow
--------------

* At ff_1p32V_m40C the model gave 59.6 dB with 100 ps of jitter against 76.9 dB
  without. The taps there follow the falling edge within 0.33 ns, so about one
  jitter draw in 1600 asked for a negative delay, which Verilog wraps round to
  a huge one, and that tap change never came. A draw earlier than the taps' own
  delay is now held at the clock edge, which gives 74.4 dB with jitter.
* The model bench was first written as benches/model.py. Python puts the
  script's own folder first on its path, so `from model import params` found
  the bench itself and the bench stopped at import. It is now
  benches/model_bench.py.
* The first slips tried for the model-moving fault hardly moved the model.
  OTA1's fixed loads at 0.13 um or at a tenth of their area, its pair at a
  tenth of its width and its Miller capacitors at ten times their area left
  the SNDR between 70.7 and 75.6 dB, because the loop keeps its noise shaping
  down to about 16 dB of OTA1 gain. The pair at a hundredth of its width
  stopped the block run instead ("too close to the DC gain for a pole"),
  because the one-pole figure is read at 1 MHz and that OTA's pole lies above
  it, so such a slip fails the bench without an SNDR figure. The planted
  fault is a slip in cap_bank2, whose effect on C2 the trim does not correct.
* The kit's rppd model lumps a resistor's capacitance at its two ends, so the
  block run's FIR_DELAY (0.34 to 0.80 ns) holds only the register, driver and
  reference switch. The taps' distributed lag of about 8 ns is not in the
  model or in the transistor loop. The loop study carries it, at 0.75 of a
  period after the sampling edge.
* In the trim engine's flow, `report_worst_slack -corner` stopped with STA-0562
  in this OpenROAD, whose timer works in scenes. The flow script writes one
  slack report for each corner and check from a hook in the finish step, with
  `report_checks -scenes`.
* With a run limit of 16 the overload reset fired inside the stated input
  range. At 0.85 FS DC the model gave 90 resets in 2,048 clocks at tt and read
  0.681 FS, because a stable loop makes runs of 18 equal bits there (22 with
  RC 30% low) and 32 to 37 with a 0.9 FS sine and RC 7% to 30% low. The 5-bit
  run counter could not hold a longer limit. The limit is now 48 and the
  counter's width follows from it. The model also clips each integrator at
  its OTA's output range, measured in the block runs where the OTA's gain
  falls to a tenth, so that the largest input is judged as the circuit
  overloads. At tt the model now shows no reset at 0.85 FS DC in 9,216 clocks
  and reads 0.853 FS. Without the clip the model tripped once after enable
  there.
* On the new coefficients the planted model fault (cap_bank2's bit 2 typed
  m=40) left 73.7 dB at worst, against 64.1 dB before. Integrator 2 now only
  sets the sign that the quantizer takes, so a C2 error moves no more than
  the zero Rz C2. Bit 3 typed m=80 left 76.7 dB. A shift register clocked on
  the rising edge made the DAC block run stop ("a tap drives the wrong way")
  instead of giving a figure. The fault stays in as a listed miss.
* $FLOW_HOME is writable here, so without WORK_HOME the flow would have
  written its results into the installed flow. The script always sets
  WORK_HOME under build/ and empties it first, so that make never reuses a
  stale stage.

Drawn leaves
------------

* Magic writes rppd without its EXTBlock layer (111/0), so neither the DRC
  deck nor the extraction saw a resistor, and LVS found none. A KLayout step
  after Magic (layout/extblock.py) adds EXTBlock over each resistor's poly,
  heads included, grown by 0.18 um (Rppd.d).
* Magic's cap_cmim generator stops at 30 um, so the 31.6 um Miller
  capacitors of ota1 and the old 38.5 um and 41.5 um fixed capacitors of the
  banks could not be drawn. The OTA scripts raise the generator's limit to
  75 um for their Miller pair, which the kit's MIM.g rule allows. The banks
  now draw their fixed part from 36 units, and the unit was re-sized
  (6.36 um in bank 1, 6.87 um in bank 2) so that code 16 still gives C1 and
  C2.
* Magic dropped a TopVia1 stacked directly on a via4, which left the OTA's
  MIM top plates open. The TopVia1 now sits 1.2 um away on a metal5 strap.
* The first bank drawing tied the dummy ring's plates to the output plate and
  ran the tracks along the metal5 sheet's edges. Edge units and outer-track
  nets picked up extra coupling to the output plate, and the step from code
  15 to 16 came out at 102.9% of an LSB. The dummy ring now has its own vss
  band, and the fixed part's net takes the outer track on both sides of each
  channel. The worst step is now 100.2%.
* Top-metal channels in the banks needed 26 um at a 4 um track pitch, and
  the stubs through them added up to 253 fF on the virtual ground. The stubs
  drop to metal3 tracks at 1.2 um pitch (0.6 um coupled neighbouring bits by
  up to 36 fF), and the channels are 7 to 11 um wide.
* The bank's NMOS switch rows were more than 20 um from a substrate tie
  (LU.b). Tie strips now run up both sides of the rows.
* The bias mirror's outputs read 7% low at ss and -40 C after layout,
  because they were cut into 1 um fingers while the diode kept 2 um fingers,
  so the ratio followed narrow-width effects. The diode is now cut into the
  same fingers and placed A B D D B A | B A D D A B. The error went from
  -7.1% to -0.39% (schematic -0.28%). OTA2's first-stage loads had the same
  fault against its CMFB diodes, and its output common mode moved by 7 mV
  until they were cut alike.
* The input pair came out 432 um wide instead of 450 um, from Tcl's integer
  division of W by the finger count. The division is now done in floating
  point and rounded to the generator's 10 nm grid.
* The fit in spice/rppd_length.sp assumed 1.006 um of effective width at
  1 um, but the kit model adds its own width offset, so R1, R2, Rz and Rpd
  came out about 0.6% low (R1 about 39.77 kohm). The 0.5 um fit left the Rth
  current 0.92% low. Every drawn segment length is now solved on the kit's
  model by model/rppd_segments.py, and a test checks the schematics against
  it.
* A second rppd placed with `magic::gencell` and the same sizes stopped with
  "Can't place a cell on an exact copy of itself". Later copies are placed
  from the first one's cell with `getcell`.
* Magic extracts every finger and every MIM unit as a device of its own:
  ota1 came out with 231 devices against 32 in the schematic, and each bank
  with 113 MIM units (46 of them shorted dummies). A loop at tt with only the
  two banks extracted took 24 ms a time point against 21 ms before. The
  merged netlist (layout/merge_parallel.py) joins parallel fingers and units
  into the schematic's devices with Magic's junction areas, keeps the wiring
  capacitance and drops devices with every terminal on one net.
* With every leaf merged, a loop time point still took 42 ms. Magic puts a
  resistor body's capacitance on a node that touches no device (72 such nodes
  in tap_resistors alone), and ngspice spent twice as long on each time point
  with them, at the same number of points. Eliminating those nodes exactly
  dropped most of the capacitance that signoff compares, and signoff refused
  the netlist. Each such node is now held to vss through 1 Gohm, which keeps
  its coupling above a few kHz, and a time point takes 23 ms.
* Once the taps were segmented, the block runs showed their lag (FIR_DELAY
  6.68 ns at tt against the 0.75 of a period that the loop study assumed).
  At the chosen coefficients the study's worst SQNR fell from 79.3 to
  78.1 dB. The search has since been run again on the delay measured with
  the folded tap bodies (below).
* With each rppd body's couplings folded onto its resistor's terminals, the
  dac block run at tt gave FIR_DELAY 1.19 ns instead of about 7 ns. Every
  tap edge now couples a spike of up to about 17 uA into the summing node within
  0.5 ns, and the spike passed the middle of the 3 uA step long before the
  step did, so the first crossing was taken for the delay. The step delay is
  now read at the last crossing of the middle before the next clock edge
  (6.93 ns at tt on the folded merge). On the old merge, whose spike stays
  near 1 uA, both readings give 6.76 ns.
* Dropping the rppd bodies' capacitance to vss from the merged netlist,
  which the kit's rppd model already carries, would leave tap_resistors with
  about 250 fF of the 2021 fF that Magic finds, and signoff refuses a given
  extraction with under half. The body keeps that capacitance on its own
  node, where it loads nothing once its couplings are folded.
* With Magic's extraction of ota1 the tail-margin probe could not find XMT,
  because Magic numbers its devices. The merged netlist names each merged
  device after the one schematic device with the same model, nets and length,
  so a bench probes the extracted OTA as it probes the schematic.
* ota1's script placed the CM sense resistors below the Miller capacitors,
  so the planted fault that shrinks them to 10 um drew the resistors over the
  zero and degeneration resistors and LVS failed. The sense resistors now run
  below the deepest part of the band above them.
* The loop decks at trtol 7 (xtrtol) and a 2 ns step stopped 3 of the 13
  sign-off decks with 'timestep too small', each 0.2 to 2.4 ns after a rising
  clock edge, while the comparator regenerated. Gear and a damped trapezoidal
  rule (xmu 0.4) did not cure it. Breakpoints every 0.25 ns for 2.85 ns after
  each rising edge (benches/loop_fixture.sp) let all 13 run. The trim search
  at trtol 7 still stopped at ff with them, so it keeps trtol 1.
