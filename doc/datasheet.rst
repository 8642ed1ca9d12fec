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
schematic, an extracted layout or the model. The StrongARM, its SR latch and
the reference switch are drawn, and every bench simulates them as Magic's
extraction. The other blocks are simulated from their schematics with the
kit's junction areas and estimated wire loads. The real-number model is not
built yet.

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
     - starts the search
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
from the CI run of this design (`signoff run` of signoff/core.toml and
signoff/ctdsm.toml). A figure marked "with the extracted core" comes from a
bench whose comparator, latch and reference switches are extracted while the
rest is schematic.

.. list-table::
   :header-rows: 1

   * - parameter
     - limit
     - figure
     - source
   * - comparator decision, 1 mV overdrive
     - ≤ 5 ns
     - 3.34 ns (ss_1p08V_m40C), 1.94 ns (ss_1p08V_125C)
     - extracted core
   * - OTA1 phase margin in integrator 1, code 31
     - ≥ 55 deg
     - 63.6 deg (ff_1p32V_m40C)
     - schematic
   * - OTA1 CMFB phase margin
     - ≥ 45 deg
     - 68.2 deg
     - schematic
   * - OTA2 phase margin in integrator 2, code 31
     - ≥ 55 deg
     - 74.3 deg
     - schematic
   * - OTA2 CMFB phase margin
     - ≥ 45 deg
     - 74.4 deg
     - schematic
   * - RC after the 27 C search
     - within ±5%
     - -0.45% (tt, code 15), -0.61% (ss, code 6), +1.11% (ff, code 28);
       -0.66% to +1.33% over three mismatch samples at tt
     - schematic with the extracted core
   * - RC at code 16 before the search
     - reported
     - +1.5% (tt), +22.8% (ss), -17.7% (ff)
     - schematic
   * - RC drift with the code held, 27 C to -40 C and to 125 C
     - reported
     - -1.08% to -1.11%, +2.31% to +2.45%
     - schematic
   * - loop at 0.5 FS DC, triangle-weighted mean, tt
     - within ±2% of FS
     - +0.048% at tt_1p20V_27C
     - schematic with the extracted core
   * - loop at 0.5 FS DC, every corner, 3 mismatch samples
     - within ±2% of FS
     - -0.288% to +0.096% over 12 runs
     - schematic with the extracted core
   * - supply current, analog and digital, 1.2 V, 27 C
     - ≤ 1000 uA
     - 567 uA
     - schematic with the extracted core; the trim engine (Icarus) is not
       included
   * - in-band SNDR, -6 dBFS, on the model
     - ≥ 68 dB
     - not measured
     - model not built yet
   * - model against transistors
     - within ±1% of FS
     - not measured
     - model not built yet
   * - SNDR with 100 ps rms jitter (stretch)
     - ≥ 66 dB
     - not measured
     - model not built yet
   * - input noise, 100 Hz to 100 kHz, 125 C (stretch)
     - ≤ 40 uV rms
     - 21.8 uV (ss_1p08V_m40C at 125 C)
     - schematic, estimate from .noise of integrator 1 with its DAC
       resistors, since ngspice has no periodic noise analysis

The input common mode is 0.25 V, which sets the first virtual ground at 0.346 V.
Both OTAs hold their outputs at 0.45 V, from a divider of the reference.

Trim procedure
--------------

The engine runs the search once at test, at 27 C, with the input at zero.
Each trial takes 25 clocks, and the outputs change on rising clock edges.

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
     - 16
     - taps 5:3, a quarter of full DAC current into integrator 1
   * - settle
     - 1
     - taps balanced again, Q0 settles while integrator 2 is still in reset
   * - compare
     - 4
     - integrator 2 free with trim_th on
   * - decide
     - 1
     - the comparator decides on the edge that starts this clock, with
       integrator 2 still free and trim_th on; the engine reads the latched
       result on the next edge

Integrator 1 holds Vo1 = 1.6 V N Ts / (Rtap C1) after the ramp, about 0.33 V
at nominal. In the compare clocks integrator 2 integrates Vo1 / R2 against
the NRZ tap's current (Q0 is 1 in the balanced pattern) and the Rth pair's, so
its output moves with the sign of Vo1 - Vth, where
Vth = 0.8 V R2 (1/Rc - 1/Rth). Rth is 300 kohm, drawn 0.5 um wide like Rc,
which puts the trip point half an LSB above nominal C1, so the search rounds.
An overshoot means RC is short, so the trial bit of the capacitor code is kept
set. The search runs MSB first in five trials, about 133 clocks from start to
done. The code is held in the register, readable at code[4:0], and drives both
banks. Both integrators are then reset and released into conversion on one
clock edge with trim_th off. A stored code can be written back through
code_in and load, and the register resets to 16.

During conversion a run of 16 equal bits asserts ovf, resets both integrators
for two clocks with the taps balanced, and releases them on one edge.

Loop coefficients
-----------------

The loop study (model/loop_study.py, `make loop-study`) simulates the sampled
loop exactly between clock edges, with the NRZ tap switching 0.54 Ts and the
FIR taps 0.75 Ts after the sampling edge (half a period, the latch, register
and switch, and the taps' 8 ns RC lag).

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
     - 5.744 pF at mid code
     - k1 = Ts/(R1 C1) = 0.17
   * - R2, C2
     - 44.39 kohm, 1.0 pF
     - k2 = Ts/(R2 C2) = 0.88
   * - Rc
     - 78.1 kohm
     - NRZ weight 1.6 Ts/(Rc C2) = 0.8
   * - Rz
     - 23.44 kohm
     - zero Rz C2 / Ts = 0.6
   * - banks
     - C x (0.7 + 0.6 code/31)
     - ±30% span, code 16 at reset

Results of `make loop-study` (time-domain loop, 16384 clocks a tone, noise
averaged over three tones, model):

* SQNR at -6 dBFS with every RC within 5%: 74.8 dB worst, 77.7 dB at nominal.
  The plan asked 80 dB. The NRZ weight was raised from 0.545 to 0.8 for damping
  at low quantizer gain, which cost about 3 dB (doc/failures.rst).
* With RC 30% low or high: 78.6 dB and 69.0 dB, integrator 1 within 0.28 V
  differential.
* Largest input with integrator 1 inside ±0.6 V: 0.9 FS with RC 30% low, 0.95
  FS otherwise.
* NTF pole radius: 0.975, 0.952, 0.924 and 0.902 at quantizer gains of 0.25,
  0.5, 1 and 2.
* DC input at 0.5 FS: the weighted mean over clocks 64 to 191 is within 0.05%
  of full scale at RC x 0.7, 1.0 and 1.3.

.. figure:: plots/loop_study.png

   NTF magnitude at three quantizer gains, and SQNR against input level with RC
   5% either side of nominal (model; written by model/plots.py, `make plots`).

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
     - residual 0.22 mV worst after a held trim ramp and two reset clocks
       (ss_1p08V_m40C)
   * - cap_bank1, cap_bank2
     - fixed 0.7 C plus a binary 5-bit bank of LSB 0.6 C/31, MIM top plate on
       the virtual ground, NMOS switches, an off plate held at vss
     - C1 = 5.744 pF, LSB 111 fF; C2 = 1.0 pF, LSB 19.4 fF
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
     - eight 512 kohm rppd taps a side (0.5 um wide, five bends) and the NRZ
       tap Rc = 78.1 kohm
     - tap RC about 49 ns, current lag about 8 ns
   * - shift_register
     - eight sg13g2_dfrbpq_1 on the falling edge, a22oi force select with a
       shared hold inverter, buffer and inverter for true and complement
     -
   * - trim_switch
     - as ref_switch, with a NAND and a NOR gate so that both devices are open
       while en is low; drives the 300 kohm Rth pair into integrator 2
     - Rth current -0.27% from 0.4 V / Rth at tt (CI run)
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

