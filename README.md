# CTDSM sensor ADC macro on IHP SG13G2

This is the general-purpose sensor ADC macro of a microcontroller: a second-order
continuous-time delta-sigma modulator whose 1-bit feedback passes through a
semi-digital 8-tap FIR DAC. It converts a ±0.5 V differential input over a
100 kHz band at a 25.6 MHz clock (OSR 128) into a bitstream for a decimation
filter that follows later. The target is 68 dB in-band SNDR from 1.08 to 1.32 V
and -40 to 125 C, built from sg13_lv MOS, rppd resistors, cap_cmim capacitors
and sg13g2_stdcell cells. A 5-bit RC trim, found once at test at 27 C, centres
both integrators.

```
          R1            C1 bank               R2   Rz  C2 bank
 inp/inn ─/\/\─┬──────┤├──────┐    ┌──────/\/\─┬──/\/\──┤├───┐
               │   ┌─────────┐│    │           │  ┌────────┐│   ┌─────────────┐   ┌────────────┐
               └───┤ OTA1    ├┴────┘           ├──┤ OTA2   ├┴───┤ StrongARM   ├───┤ 8 x DFF    ├─ dout
                 ┌─┤ +CMFB   │                 │┌─┤ +CMFB  │    │ + SR latch  │   │ (falling)  │
                 │ └─────────┘                 ││ └────────┘    └─────────────┘   └─┬──┬───┬───┘
   FIR DAC       │          Rth (trim only) ───┘│                                   │Q0│Q1 │Q7
   8 x Rtap ─────┘          NRZ tap Rc ─────────┘ <──────────── Q0 ─────────────────┘  │   │
     ^ taps Q0..Q7 through CMOS reference switches (VREFP/VREFN) <─────────────────────┴───┘
```

## Results

Figures come from the CI run of commit c8c7e39 (`.ci/run` in a clean clone,
which runs `signoff run` on `signoff/core.toml`, `signoff/drawn.toml` and
`signoff/ctdsm.toml`; later commits change documents, the pending reasons and
the sine bench's print only), worst value over the row's corners. Every analog leaf
is drawn in Magic: the StrongARM, its SR latch and the reference switch (the
quantizer core), the two OTAs, the two capacitor banks, the tap, integrator 1
and integrator 2 resistors, the bias block, and the trim and dummy switches.
Every bench simulates them as their extraction. The shift register and the
bench's drivers are the kit's standard cells, which have no layout here, and
signoff labels a row "schematic" whenever any cell of its bench has none. The
wiring between the leaves is still an estimate (the Cw capacitors of the
SPICE levels). The SNDR rows come from the real-number
model (rtl/ctdsm_model.sv), whose parameters the same bench measures on those
circuits at the same corner.

| row | limit | figure | source |
|---|---|---|---|
| comparator decision, 1 mV (core_decision, comparator_decision) | ≤ 5 ns | 3.34 ns at ss_1p08V_m40C, 1.94 ns at ss_1p08V_125C | extracted core |
| OTA1 phase margin, bank at code 31 (ota1_phase_margin) | ≥ 55 deg | 71.3 deg at ff_1p32V_m40C | extracted leaves |
| OTA1 CMFB phase margin | ≥ 45 deg | 59.6 deg at ff_1p32V_m40C | extracted leaves |
| OTA2 phase margin, bank at code 31 | ≥ 55 deg | 75.9 deg at ss_1p08V_m40C | extracted leaves |
| OTA2 CMFB phase margin | ≥ 45 deg | 66.9 deg at ff_1p32V_m40C | extracted leaves |
| RC after the 27 C search (trim_rc_error) | within ±5% | +0.23% (tt), -0.54% (ss), +0.81% (ff), two passes | extracted leaves |
| RC after the search, 3 mismatch samples at tt (trim_rc_error_mismatch) | within ±5% | +0.20% to +0.28% (two passes; the same seeds gave -1.76% to +0.28% with one pass) | extracted leaves |
| untrimmed RC at code 16 (reported) | none | -15.2% (ff) to +25.7% (ss) | extracted leaves |
| RC drift with the code held, to -40 C and 125 C (reported) | none | -1.20% and +2.59% worst | extracted leaves |
| loop at 0.5 FS, typical (loop_dc_typical) | within ±2% of FS | -0.385% at tt_1p20V_27C | extracted leaves |
| loop at 0.5 FS, every corner, 3 mismatch samples (loop_dc_corners) | within ±2% of FS | -0.625% to -0.096% over 12 runs | extracted leaves |
| supply current at 1.2 V, 27 C (supply_current) | ≤ 1000 uA | 643.3 uA (566.9 uA transistors at code 16, 76.4 uA trim engine) | extracted leaves; the engine from OpenROAD's power report of the routed engine at typical |
| integrator 2 swing at 0.5 FS, every corner, 3 mismatch samples (int2_swing, own row) | ≤ 0.6 V | 0.307 V at ff_1p32V_m40C | extracted leaves |
| SNDR, -6 dBFS, after the 27 C trim with the code held (sndr_model) | ≥ 68 dB | 77.1 dB at ss_1p08V_125C (78.0 to 78.6 dB at the others) | model, parameters from the extracted leaves |
| model against transistors, weighted mean at 0.5 FS (model_agreement) | within ±1% of FS | +0.433% at ss_1p08V_m40C (+0.14% at tt, +0.34% at ss_1p08V_125C, +0.10% at ff), at the model's search code | model against the extracted leaves |
| transistor loop at 0.5 FS with the converting code (loop_dc_converting, own row) | within ±2% of FS | -0.481% at ss_1p08V_m40C (code 6); -0.337% at tt (14), -0.385% at ss_1p08V_125C (5), -0.288% at ff (26) | extracted leaves |
| SNDR with 100 ps rms jitter (sndr_jitter, stretch) | ≥ 66 dB | 75.0 dB at ss_1p08V_125C | model |
| input noise 100 Hz to 100 kHz at 125 C (stretch) | ≤ 40 uV | 21.8 uV at the ss corners | extracted leaves, estimate from .noise |
| trim engine bench around the model, RC -30% to +30%, OTA1 and OTA2 offset cases, overload (logic_bench), reset test (logic_reset) | 0 failures, 0 unknown | 0 and 0 | Icarus, engine RTL with the model |
| trim engine flow: setup and hold slack at slow and fast with 5% derate, routing violations | ≥ 0 ns, 0 | +18.43 ns, +0.126 ns, 0 | OpenROAD flow, routed trim engine |

The project's own rows are met: OTA tail margins at ss_1p08V_m40C (+169 mV and
+118 mV), OTA currents at tt (355 uA and 172 uA), integrator 1's residual after
a trial reset (0.21 mV worst, at ss_1p08V_m40C), the reference switch's Ron
(1.05 kohm worst), the FIR DAC's balanced pattern (zero within 2e-4 % of a
tap), 5:3 step (-0.18%), NRZ tap (-1.25%) and Rth current (-0.55%) against
their design values at tt, the bias block (33 uA) and the rppd noise check.
signoff/drawn.toml passes DRC (the kit's KLayout deck), LVS, extraction and
its 26 rows on the ten leaves alone (doc/datasheet.rst, Drawn leaves), and
signoff/core.toml passes with its planted layout fault (an input finger's
gate on the wrong net) failing LVS. Two other planted faults fail their rows
in the same run: OTA1's Miller capacitors drawn 10 um square
(ota1_phase_margin, on the redrawn and extracted OTA) and a trim ramp one
clock late (logic_bench). The model-moving fault, cap_bank2's bit 2 capacitor
typed m=40 for m=4, moves the model's SNDR from 77.3 to 74.0 dB at
ss_1p08V_125C but does not fail sndr_model, so it stands in signoff/pending
as a listed miss.
Each block's shortest bench was also run outside CI at three crossing corners
(`make crossings`), and doc/design_review.rst records what each gave.
doc/datasheet.rst has the details and doc/design_review.rst the review
findings.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design
machines (`signoff help` describes it). There are three configurations.
`signoff/core.toml` (kind analog) judges the drawn quantizer core alone: DRC in
the kit's KLayout deck, LVS, extraction and the comparator's decision time on
the extracted netlist. `signoff/drawn.toml` (kind analog, the project's own
limits) does the same for the other drawn leaves, each with rows on itself
alone at the four corners. `signoff/ctdsm.toml` (kind models) runs every bench
of the macro at its corners on the extracted leaves and holds each figure to
the specification's limits.

The macro's benches simulate a merged extraction of each leaf
(`build/extracted/CELL.merged.spice`, written by `layout/merge_parallel.py`
from `signoff extract`). Magic writes every finger and every MIM unit as a
device of its own, which would triple the transistor count of a loop run. The
merged netlist joins parallel fingers and units into the schematic's devices
with Magic's junction areas, drops dummies with every terminal on one net,
moves a coupling under 1% of the smaller node total to ground at both ends,
and holds each node that touches only capacitors to vss through 1 Gohm. An
rppd body is such a node: its resistor is found from Magic's .ext device line,
and each of its couplings is split between the resistor's two terminals, half
to each, while its capacitance to vss stays on the body, since the kit's model
already carries it. It keeps every other wiring capacitance that Magic finds, and
signoff checks it against the schematic. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is listed in `signoff/pending`, which
CI prints, and that list is the open work.

## Set-up and use

On a fresh design machine, two commands do all of the set-up:

| command | what it does |
|---|---|
| `make signoff` | installs the Python packages, netlists the schematics, draws and extracts the layouts, builds the trim engine and runs `signoff run` on the three configurations |
| `make test` | installs the Python packages and runs the measurement code's tests |

CI (`.ci/run`) installs the system packages, runs `make test` and then `make signoff`.
The tools come with the machine: ngspice 45, xschem, Magic, netgen, KLayout,
Icarus Verilog, Yosys and the IHP SG13G2 PDK under `$PDK_ROOT`.

Other targets:

| target | what it does |
|---|---|
| `make loop-study` | runs the numpy loop study with its seeded search, rewrites `model/loop_study.txt` and `model/coefficients.txt`; the build then regenerates `spice/loop_values.sp` |
| `make netlist` | xschem netlists of the leaf cells in `build/xschem/` |
| `make plots` | the datasheet's plots of the loop study, a trim search and the model's spectrum (`doc/plots/`), the last two from the run folders of a sign-off run (`TRIM_RUN`, `MODEL_RUN`) |
| `make trim-flow` | the trim engine through the kit's stock OpenROAD flow (`flow/`, into `build/flow/`), as the bench trim_flow runs it |
| `make layout` | draws every leaf in Magic from `layout/CELL.tcl` into `build/layout/`, with the device sizes read from the schematic netlists |
| `make extracted` | the merged extraction of each drawn leaf beyond the core, `build/extracted/CELL.merged.spice` |
| `make layout-plot` | the layout plots, `doc/plots/core_layout.png` and `doc/plots/leaves_layout.png` |
| `make loop-study-report` | the loop study's report at the chosen coefficients with the measured FIR and NRZ delays, `model/loop_study_measured.txt` |
| `make model/dac_delays.txt` | the FIR and NRZ delays of the dac block run at tt, which the loop study reads, outside CI |
| `make recovery` | the recovery run after a 1.2 FS step held for the run limit plus 32 clocks, at ss_1p08V_m40C, outside CI |
| `make loop-large-input` | the transistor loop at 0.85 FS DC at ff_1p32V_m40C (`LARGE_INPUT_CORNER`), outside CI |
| `make sine` | a -6 dBFS coherent sine of 2,048 clocks through the transistor loop and the model at tt, outside CI (about 3 hours on one core) |
| `make dc-accuracy` | offset and gain error of the transistor loop at -0.5, 0 and +0.5 FS with the model's converting code, 48 clocks to settle and 256 weighted, at tt_1p20V_27C and ff_1p32V_m40C, outside CI (three cores a corner, `DC_ACCURACY_JOBS` corners at a time) |
| `make largest-input` | the model's sweep for the largest DC and sine inputs with no overload reset, at each corner, outside CI |
| `make crossings` | each block's shortest bench at the three crossing corners of `runs/outside_ci.toml`, outside CI |
| `make trim-logic` | the trim engine's Icarus benches |
| `make trim-spread` | 30 mismatch samples of the trim search and its trimmed R1 C1 at tt_1p20V_27C and ss_1p08V_m40C (`build/trim_spread_CORNER/`), outside CI; about 13 CPU minutes a sample |

## CPU

The loop bench runs 168 clocks (4 in reset, 32 to settle, 128 weighted) with
the trim engine in Icarus through d_cosim, with the trapezoidal rule at reltol
1e-3, trtol 7 and a 2 ns step limit, and breakpoints every 0.25 ns through
the comparator's decision. The macro has about 580 transistors, 372 of
them in the shift register, and the bench adds about 100 in kit buffers. Most
of the run goes into the device evaluations, at about 170 accepted time
points a clock. The agreement bench runs the same deck once at each corner,
with the code that the model's search found. The trim bench runs its
search of two five-trial passes (312 clocks) at reltol 2e-3 with a 2 ns
step, and four short R1 C1 decks. The model bench's block runs take under a minute
(two decks at a time), and the model's trim and two 65536-clock records take
about 55 s of CPU in Icarus.

The merged extractions keep a loop run near the schematic's cost. With every
leaf extracted as Magic writes it, one time point of the loop took 42 ms
against 21 ms on the schematic, most of it from the resistor bodies' floating
nodes. With the merged netlists it takes 23 ms (3.9 s a clock at tt in the CI
run, against 3.4 s a clock for the schematic in the CI run before the
leaves were drawn), which is over the 3.3 s ceiling. Figures from the CI run
of commit c8c7e39, with eight runs sharing the 8-core machine:

| bench | runs | minutes a run (wall) |
|---|---|---|
| loop (1 typical + 12 mismatch) | 13 | 9.5 to 12.6 |
| agreement (block runs, model, transistor loop) | 4 | 11.5 to 15.4 |
| trim (two-pass search at 27 C, three corners + 3 mismatch samples at tt) | 6 | 12.3 to 14.9 |
| supply (transistor loop, engine flow and power) | 1 | 6.2 |
| model (block runs, trim and two sine records on the model) | 4 | 3.3 to 3.7 |
| stability, noise, comparator, bias, reset_residual, ref_switch_ron, fir_dac | 27 | under 2 |
| trim_logic (Icarus), trim_flow (OpenROAD) | 2 | under 2.5 |
| drawn core and drawn leaves (DRC, LVS, extraction, their benches, layout fault) | 2 | about 2.7 in all |
| planted faults: OTA1 Miller capacitor, cap_bank2 bit 2 (model bench at four corners), trim engine ramp | 3 | 5.9 in all |
| whole CI | | 52.7 |

The clean-clone run took 52.7 minutes on 8 cores (the macro's spec check
43.7 minutes and its faults 5.9), over the 45-minute limit. The runs' wall
times add up to about 325 minutes, against the 200 CPU minutes that would
let a 2-core machine finish. The two-pass trim search doubled the trim
bench's cost, and the three mismatch samples of the trim bench still start
last and run alone for the last 12 minutes of the spec check, because
signoff starts the locked rows first. Both figures stand in signoff/pending.

## Repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells (OTAs, capacitor banks, resistor arrays, comparator, latch, reference, trim and dummy switches, bias) |
| `layout/` | Magic Tcl scripts of the drawn cells, the EXTBlock step, the extraction merge and the layout plot |
| `spice/` | hand-written levels above the leaves: integrators, FIR DAC, shift register, the modulator; the rppd length function and the loop values generated from `model/coefficients.txt` |
| `rtl/` | trim engine and the real-number model of the modulator in SystemVerilog |
| `flow/` | the trim engine's OpenROAD flow script, configuration and constraints |
| `tb/` | Icarus benches of the trim engine and the model |
| `benches/` | ngspice benches and their post-processing |
| `measure/` | measurement code (bitstream means, SNDR, run lengths, offset and gain error, phase margin, trim read-out, block-run fits, flow and power reports) |
| `model/` | loop study, the model's parameter files and the datasheet plots |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `runs/` | configuration of the runs outside CI (recovery, large input, sine, DC accuracy, largest-input sweep, crossings) |
| `tests/` | tests of the measurement code, planted faults |
| `doc/` | datasheet, design review, design failures |
