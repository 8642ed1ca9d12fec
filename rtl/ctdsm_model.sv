// Real-number model of the second-order CT delta-sigma modulator with its FIR feedback DAC.
`timescale 1ns / 1fs

module ctdsm_model #(
    // BLOCK RUNS
    // A figure that the bench failed to pass stays at zero, which the
    // parameter check refuses for all but the noise densities.
    parameter real OTA1_GAIN = 0.0,
    parameter real OTA2_GAIN = 0.0,
    parameter real OTA1_UNITY = 0.0,
    parameter real OTA2_UNITY = 0.0,
    parameter real OTA1_RANGE = 0.0,   // differential output limit, V
    parameter real OTA2_RANGE = 0.0,
    parameter real COMPARATOR_DELAY = 0.0,
    parameter real TAP0 = 0.0,
    parameter real TAP1 = 0.0,
    parameter real TAP2 = 0.0,
    parameter real TAP3 = 0.0,
    parameter real TAP4 = 0.0,
    parameter real TAP5 = 0.0,
    parameter real TAP6 = 0.0,
    parameter real TAP7 = 0.0,
    parameter real NRZ = 0.0,
    parameter real RTH = 0.0,
    parameter real FIR_DELAY = 0.0,
    parameter real NRZ_DELAY = 0.0,
    parameter real R1_TRIM = 0.0,
    parameter real R1_RUN = 0.0,
    parameter real C1_FIXED = 0.0,
    parameter real C1_BIT0 = 0.0,
    parameter real C1_BIT1 = 0.0,
    parameter real C1_BIT2 = 0.0,
    parameter real C1_BIT3 = 0.0,
    parameter real C1_BIT4 = 0.0,
    parameter real C1_RUN_RATIO = 0.0,
    parameter real R2 = 0.0,
    parameter real RZ = 0.0,
    parameter real C2_FIXED = 0.0,
    parameter real C2_BIT0 = 0.0,
    parameter real C2_BIT1 = 0.0,
    parameter real C2_BIT2 = 0.0,
    parameter real C2_BIT3 = 0.0,
    parameter real C2_BIT4 = 0.0,
    parameter real C2_RUN_RATIO = 0.0,
    parameter real NOISE1_WHITE = 0.0,
    parameter real NOISE1_FLICKER = 0.0,
    parameter real NOISE2_WHITE = 0.0,
    parameter real NOISE2_FLICKER = 0.0,

    // BENCH SETTINGS
    parameter real CLOCK_PERIOD = 39.0625e-9,
    parameter int  SUBSTEPS = 16,
    parameter bit  AT_TRIM = 1'b0,
    parameter real JITTER = 0.0,
    parameter int  SEED = 1,
    parameter bit  NOISE_ON = 1'b1,
    parameter real PULLDOWN_RATIO = 0.0,  // VG2 pull-down over R2, both 1 um rppd
    parameter real OTA1_OFFSET = 0.0,     // V, differential virtual ground at rest
    parameter real OTA2_OFFSET = 0.0
) (
    input  real  vdd,
    input  real  vss,
    input  real  inp,
    input  real  inn,
    input  real  vrefp,
    input  real  vrefn,
    input  real  ibias,
    input  logic clk,
    input  logic en,
    input  logic b0,
    input  logic b1,
    input  logic b2,
    input  logic b3,
    input  logic b4,
    input  logic hold,
    input  logic f0,
    input  logic f1,
    input  logic f2,
    input  logic f3,
    input  logic f4,
    input  logic f5,
    input  logic f6,
    input  logic f7,
    input  logic int1_rst,
    input  logic int2_rst,
    input  logic trim_th,
    output logic dout,
    output logic doutb
);

  localparam real Pi = 3.14159265358979;
  localparam real Nanoseconds = 1e9;          // model time unit per second
  localparam int  FlickerPoles = 8;           // one a decade from 1 Hz to 10 MHz

  // RESISTANCES AT THE TRIM OR RUN TEMPERATURE
  // The trim runs at 27 C. Every resistor is rppd, so one ratio carries all
  // of them there, and the banks are taken at 27 C as measured.
  localparam real RScale = AT_TRIM ? R1_TRIM / R1_RUN : 1.0;
  localparam real R1 = AT_TRIM ? R1_TRIM : R1_RUN;
  localparam real R2Used = R2 * RScale;
  localparam real RzUsed = RZ * RScale;
  localparam real RPulldown = PULLDOWN_RATIO * R2Used;
  localparam real GNrz = NRZ / RScale;
  localparam real GThreshold = RTH / RScale;
  localparam real C1Ratio = AT_TRIM ? 1.0 : C1_RUN_RATIO;
  localparam real C2Ratio = AT_TRIM ? 1.0 : C2_RUN_RATIO;
  // The period is rounded to the femtosecond grid, so that the sub-steps of
  // an even SUBSTEPS land exactly on the clock edges.
  localparam real PeriodNs = longint'(CLOCK_PERIOD * 1e15) / 1e6;
  localparam real StepNs = PeriodNs / SUBSTEPS;
  localparam real Step = StepNs / Nanoseconds;

  real g_tap[8];

  // INTEGRATOR
  // State: the bank's differential voltage vc and the OTA's output vo. The
  // virtual ground vg follows from the node equation through the zero
  // resistor (none in integrator 1), and the OTA is a single pole:
  //   vc' = (current - g vg) / c
  //   vo' = 2 pi unity (vg - vo / gain)
  // With the inputs held over a piece the pair is linear, so each piece is
  // solved exactly from its two real eigenvalues. The OTA's closed-loop pole
  // lies near a nanosecond, shorter than a sub-step, which an explicit rule
  // would not survive.
  function automatic real growth(input real rate, input real dt);  // (exp(rate dt) - 1) / rate
    real x = rate * dt;
    if (x > -1e-4 && x < 1e-4) return dt * (1.0 + x / 2.0 + x * x / 6.0);
    return ($exp(x) - 1.0) / rate;
  endfunction

  // Coefficients of one piece of dt seconds into slot: vc and vo after it
  // are rows 0..2 and 3..5 times {vc, vo, current} before it.
  real coefficient[4][6];   // whole sub-step of integrators 1 and 2, then a cut piece of each

  task automatic propagator(input int slot, input real dt, input real conductance, input real capacitance,
                            input real zero_r, input real gain, input real unity_hz);
    real share, a, w, leak, trace, det, fast, slow, span, ef, es, gf, gs;
    real m00, m01, m10, m11, input_c, input_o;

    share = 1.0 / (1.0 + zero_r * conductance);
    a = conductance * share / capacitance;
    w = 2.0 * Pi * unity_hz * share;
    leak = 2.0 * Pi * unity_hz / gain;
    input_c = share / capacitance;
    input_o = w * zero_r;
    m00 = -a;
    m01 = a;
    m10 = w;
    m11 = -(w + leak);

    trace = m00 + m11;
    det = a * leak;
    fast = (trace - $sqrt(trace * trace - 4.0 * det)) / 2.0;
    slow = det / fast;
    span = fast - slow;

    // exp(M dt) and its integral by Sylvester's formula
    ef = $exp(fast * dt);
    es = $exp(slow * dt);
    gf = growth(fast, dt);
    gs = growth(slow, dt);
    coefficient[slot][0] = ((m00 - slow) * ef - (m00 - fast) * es) / span;
    coefficient[slot][1] = m01 * (ef - es) / span;
    coefficient[slot][2] = (((m00 - slow) * gf - (m00 - fast) * gs) * input_c + m01 * (gf - gs) * input_o) / span;
    coefficient[slot][3] = m10 * (ef - es) / span;
    coefficient[slot][4] = ((m11 - slow) * ef - (m11 - fast) * es) / span;
    coefficient[slot][5] = (m10 * (gf - gs) * input_c + ((m11 - slow) * gf - (m11 - fast) * gs) * input_o) / span;
  endtask

  // NOISE SOURCES
  // Each density is referred to its integrator's differential input. White
  // noise is held over a sub-step, so its variance is S / (2 step). The 1/f
  // part is a sum of first-order processes, one a decade, each of variance
  // K ln 10, updated once a clock. Between 10 Hz and 1 MHz the sum lies within
  // 0.5 dB of K / f.
  integer seed_noise1 = SEED;
  integer seed_noise2 = SEED + 7919;
  integer seed_jitter = SEED + 104729;

  // $dist_normal returns an integer, so unit normal draws come at 1e-6 resolution
  localparam int  NormalSpread = 1000000;
  localparam real NormalScale = 1e-6;

  real white1 = 0.0, white2 = 0.0;
  real flicker1[FlickerPoles], flicker2[FlickerPoles];
  real flicker_pole[FlickerPoles], flicker_kick[FlickerPoles];
  real white1_rms, white2_rms, flicker1_rms, flicker2_rms;
  real flicker1_sum = 0.0, flicker2_sum = 0.0;

  initial begin
    white1_rms = $sqrt(NOISE1_WHITE / (2.0 * Step));
    white2_rms = $sqrt(NOISE2_WHITE / (2.0 * Step));
    flicker1_rms = $sqrt(NOISE1_FLICKER * $ln(10.0));
    flicker2_rms = $sqrt(NOISE2_FLICKER * $ln(10.0));
    for (int i = 0; i < FlickerPoles; i++) begin
      flicker_pole[i] = $exp(-2.0 * Pi * (10.0 ** i) * CLOCK_PERIOD);
      flicker_kick[i] = $sqrt(1.0 - flicker_pole[i] ** 2);
      flicker1[i] = 0.0;
      flicker2[i] = 0.0;
      if (NOISE_ON) begin
        flicker1[i] = flicker1_rms * $dist_normal(seed_noise1, 0, NormalSpread) * NormalScale;
        flicker2[i] = flicker2_rms * $dist_normal(seed_noise2, 0, NormalSpread) * NormalScale;
      end
      flicker1_sum += flicker1[i];
      flicker2_sum += flicker2[i];
    end
    if (NOISE_ON) draw_white();
  end

  task automatic draw_white();
    white1 = white1_rms * $dist_normal(seed_noise1, 0, NormalSpread) * NormalScale;
    white2 = white2_rms * $dist_normal(seed_noise2, 0, NormalSpread) * NormalScale;
  endtask

  task automatic draw_flicker();
    flicker1_sum = 0.0;
    flicker2_sum = 0.0;
    for (int i = 0; i < FlickerPoles; i++) begin
      flicker1[i] = flicker_pole[i] * flicker1[i]
                  + flicker_kick[i] * flicker1_rms * $dist_normal(seed_noise1, 0, NormalSpread) * NormalScale;
      flicker2[i] = flicker_pole[i] * flicker2[i]
                  + flicker_kick[i] * flicker2_rms * $dist_normal(seed_noise2, 0, NormalSpread) * NormalScale;
      flicker1_sum += flicker1[i];
      flicker2_sum += flicker2[i];
    end
  endtask

  // LOOP STATE
  real        v1c = 0.0, v1o = 0.0;     // integrator 1 bank and output
  real        v2c = 0.0, v2o = 0.0;     // integrator 2 bank and output
  int         clip1 = 0, clip2 = 0;     // sign of the limit an OTA sits at, 0 when free
  real        last_time = 0.0;          // ns
  real        next_tick = StepNs;       // ns
  real        last_input = 0.0;
  logic [7:0] stages = 8'h00;
  logic       latched = 1'b0;
  logic [7:0] fir_next = 8'h00, fir_taps = 8'h00;
  real        g_fir;
  logic       nrz_next = 1'b0, nrz_tap = 1'b0;

  // Inputs as the loop last saw them. Each change first carries the loop to
  // its own instant with the old values.
  logic [4:0] code = 5'd0;
  logic       reset1 = 1'b1, reset2 = 1'b1, threshold = 1'b0, enabled = 1'b0;
  real        c1, c2, g1, g2;
  logic       fresh = 1'b0;               // slots 0 and 1 hold the present controls

  function automatic real bank(input logic [4:0] bits, input real fixed, input real bit0, input real bit1,
                               input real bit2, input real bit3, input real bit4);
    return fixed + bits[0] * bit0 + bits[1] * bit1 + bits[2] * bit2 + bits[3] * bit3 + bits[4] * bit4;
  endfunction

  function automatic real fir_conductance(input logic [7:0] taps);  // signed by the taps' bits
    real sum = 0.0;
    for (int k = 0; k < 8; k++) sum += taps[k] ? -g_tap[k] : g_tap[k];
    return sum;
  endfunction

  task automatic take_controls();
    code = {b4, b3, b2, b1, b0};
    reset1 = int1_rst;
    reset2 = int2_rst;
    threshold = trim_th;
    enabled = en;
    c1 = C1Ratio * bank(code, C1_FIXED, C1_BIT0, C1_BIT1, C1_BIT2, C1_BIT3, C1_BIT4);
    c2 = C2Ratio * bank(code, C2_FIXED, C2_BIT0, C2_BIT1, C2_BIT2, C2_BIT3, C2_BIT4);
    g1 = 1.0 / R1;
    for (int k = 0; k < 8; k++) g1 += g_tap[k];
    g2 = 1.0 / R2Used + GNrz + 1.0 / RPulldown + (threshold ? GThreshold : 0.0);
    g_fir = fir_conductance(fir_taps);
    fresh = 1'b0;
  endtask

  // PARAMETER CHECK
  function automatic bit positive(input real value, input string name);
    if (!(value > 0.0)) $error("ctdsm_model: %s = %g must be positive", name, value);
    return value > 0.0;
  endfunction

  initial begin : check
    static bit ok = 1'b1;
    ok &= positive(OTA1_GAIN - 1.0, "OTA1_GAIN - 1");
    ok &= positive(OTA2_GAIN - 1.0, "OTA2_GAIN - 1");
    ok &= positive(OTA1_UNITY, "OTA1_UNITY");
    ok &= positive(OTA2_UNITY, "OTA2_UNITY");
    ok &= positive(OTA1_RANGE, "OTA1_RANGE") & positive(OTA2_RANGE, "OTA2_RANGE");
    ok &= positive(COMPARATOR_DELAY, "COMPARATOR_DELAY");
    ok &= positive(TAP0, "TAP0") & positive(TAP1, "TAP1") & positive(TAP2, "TAP2");
    ok &= positive(TAP3, "TAP3") & positive(TAP4, "TAP4") & positive(TAP5, "TAP5");
    ok &= positive(TAP6, "TAP6") & positive(TAP7, "TAP7");
    ok &= positive(NRZ, "NRZ") & positive(RTH, "RTH");
    ok &= positive(FIR_DELAY, "FIR_DELAY") & positive(NRZ_DELAY, "NRZ_DELAY");
    ok &= positive(R1_TRIM, "R1_TRIM") & positive(R1_RUN, "R1_RUN");
    ok &= positive(C1_FIXED, "C1_FIXED") & positive(C1_BIT0, "C1_BIT0") & positive(C1_BIT1, "C1_BIT1");
    ok &= positive(C1_BIT2, "C1_BIT2") & positive(C1_BIT3, "C1_BIT3") & positive(C1_BIT4, "C1_BIT4");
    ok &= positive(C1_RUN_RATIO, "C1_RUN_RATIO");
    ok &= positive(R2, "R2") & positive(RZ, "RZ") & positive(PULLDOWN_RATIO, "PULLDOWN_RATIO");
    ok &= positive(C2_FIXED, "C2_FIXED") & positive(C2_BIT0, "C2_BIT0") & positive(C2_BIT1, "C2_BIT1");
    ok &= positive(C2_BIT2, "C2_BIT2") & positive(C2_BIT3, "C2_BIT3") & positive(C2_BIT4, "C2_BIT4");
    ok &= positive(C2_RUN_RATIO, "C2_RUN_RATIO");
    ok &= positive(CLOCK_PERIOD, "CLOCK_PERIOD") & positive(SUBSTEPS, "SUBSTEPS");
    if (NOISE1_WHITE < 0 || NOISE1_FLICKER < 0 || NOISE2_WHITE < 0 || NOISE2_FLICKER < 0 || JITTER < 0) begin
      $error("ctdsm_model: a noise density or the jitter is negative");
      ok = 1'b0;
    end
    if (!ok) $fatal(1, "ctdsm_model: parameter check failed");
    g_tap = '{TAP0 / RScale, TAP1 / RScale, TAP2 / RScale, TAP3 / RScale,
              TAP4 / RScale, TAP5 / RScale, TAP6 / RScale, TAP7 / RScale};
    last_input = inp - inn;
    take_controls();
  end

  // INPUT OFFSET
  // An OTA that rests with its virtual ground at an offset is the same pair
  // of equations in vc - offset, fed with current - g offset. A reset empties
  // the bank, so vc - offset starts at -offset.

  // OUTPUT LIMIT
  // An OTA output that reaches its measured range stops there. The bank then
  // keeps taking the sources' current, so the virtual ground leaves zero and
  // drifts toward the sources' open-circuit level, as in the circuit. The
  // output comes off its limit once the OTA's own input turns it back.
  task automatic integrate(input int slot, input real dt, input real current, input real conductance,
                           input real capacitance, input real zero_r, input real gain, input real limit,
                           inout real vc, inout real vo, inout int clip);
    real share, vg, open_level, vc_before;
    share = 1.0 / (1.0 + zero_r * conductance);
    if (clip != 0) begin
      vg = share * (vc - vo + zero_r * current);
      if (clip * (vg - vo / gain) < 0.0) clip = 0;
    end

    if (clip == 0) begin
      vc_before = vc;
      vc = coefficient[slot][0] * vc_before + coefficient[slot][1] * vo + coefficient[slot][2] * current;
      vo = coefficient[slot][3] * vc_before + coefficient[slot][4] * vo + coefficient[slot][5] * current;
      if (vo > limit || vo < -limit) begin
        clip = vo > 0.0 ? 1 : -1;
        vo = clip * limit;
      end
    end else begin
      open_level = vo + current / conductance;
      vc = open_level + (vc - open_level) * $exp(-conductance * share * dt / capacitance);
    end
  endtask

  // LOOP FILTER
  // Coefficients of a whole sub-step are kept until the code or trim_th
  // changes. Pieces cut by an event get their own.
  task automatic advance_piece(input real dt_ns, input real input_value);
    real dt, reference, noise1, noise2, current1, current2, v1_before;
    int  slot1, slot2;
    dt = dt_ns / Nanoseconds;
    reference = vrefp - vrefn;
    noise1 = white1 + flicker1_sum;
    noise2 = white2 + flicker2_sum;
    slot1 = dt_ns == StepNs ? 0 : 2;
    slot2 = slot1 + 1;
    if (slot1 != 0 || !fresh) begin
      propagator(slot1, dt, g1, c1, 0.0, OTA1_GAIN, OTA1_UNITY);
      propagator(slot2, dt, g2, c2, RzUsed, OTA2_GAIN, OTA2_UNITY);
      fresh |= slot1 == 0;
    end

    // integrator 1
    v1_before = v1o;
    if (reset1 || !enabled) begin
      v1c = -OTA1_OFFSET;
      v1o = 0.0;
      clip1 = 0;
    end else begin
      current1 = (input_value + noise1) / R1 + g_fir * reference - g1 * OTA1_OFFSET;
      integrate(slot1, dt, current1, g1, c1, 0.0, OTA1_GAIN, OTA1_RANGE, v1c, v1o, clip1);
    end

    // integrator 2, fed from the mean of integrator 1's output over the piece
    // The threshold pair follows Q0 as the NRZ tap does, against it.
    if (reset2 || !enabled) begin
      v2c = -OTA2_OFFSET;
      v2o = 0.0;
      clip2 = 0;
    end else begin
      current2 = (0.5 * (v1_before + v1o) + noise2) / R2Used
               + (nrz_tap ? -GNrz * reference : GNrz * reference)
               + (threshold ? (nrz_tap ? GThreshold : -GThreshold) * reference : 0.0)
               - g2 * OTA2_OFFSET;
      integrate(slot2, dt, current2, g2, c2, RzUsed, OTA2_GAIN, OTA2_RANGE, v2c, v2o, clip2);
    end
  endtask

  // Carries the loop to now (ns) over the sub-step grid, with the input
  // interpolated between the last call and this one.
  task automatic advance_to(input real now);
    real start, input_now, piece_end;
    start = last_time;
    input_now = inp - inn;
    while (last_time < now) begin
      piece_end = next_tick < now ? next_tick : now;
      advance_piece(piece_end - last_time, last_input + (input_now - last_input)
                    * (0.5 * (last_time + piece_end) - start) / (now - start));
      last_time = piece_end;
      if (last_time == next_tick) begin
        next_tick += StepNs;
        if (NOISE_ON) draw_white();
      end
    end
    last_input = input_now;
  endtask

  // CONTROL INPUTS
  always @(b0, b1, b2, b3, b4, int1_rst, int2_rst, trim_th, en) begin
    advance_to($realtime);
    take_controls();
  end

  // COMPARATOR
  // It decides on the rising edge, and the latch shows the bit a comparator
  // delay later. A delay past half a period reaches the register one clock late.
  always @(posedge clk) begin
    advance_to($realtime);
    latched <= #(COMPARATOR_DELAY * Nanoseconds) v2o > 0.0;
    if (NOISE_ON) draw_flicker();
  end

  assign dout  = latched;
  assign doutb = ~latched;

  // SHIFT REGISTER AND TAPS
  // The taps' currents follow the force mux after the taps' own delay, so
  // hold and f0..f7 reach them without a clock edge. A register edge moves
  // by the clock's jitter.
  function automatic logic [7:0] tap_pattern();
    return hold ? {f7, f6, f5, f4, f3, f2, f1, f0} : stages;
  endfunction

  // A negative delay would wrap round to a huge one and lose the edge. Where
  // an early draw exceeds the taps' own delay (at ff about one edge in 1600),
  // the change is held at the clock edge itself.
  task automatic schedule_taps(input real jitter);
    logic [7:0] pattern = tap_pattern();
    real fir_delay = FIR_DELAY + jitter > 0.0 ? FIR_DELAY + jitter : 0.0;
    real nrz_delay = NRZ_DELAY + jitter > 0.0 ? NRZ_DELAY + jitter : 0.0;
    fir_next <= #(fir_delay * Nanoseconds) pattern;
    nrz_next <= #(nrz_delay * Nanoseconds) pattern[0];
  endtask

  always @(negedge clk or negedge en) begin
    if (!en) begin
      stages = 8'h00;
      schedule_taps(0.0);
    end else if (!clk) begin
      stages = {stages[6:0], latched};
      schedule_taps(JITTER > 0.0 ? JITTER * $dist_normal(seed_jitter, 0, NormalSpread) * NormalScale : 0.0);
    end
  end

  always @(hold, f0, f1, f2, f3, f4, f5, f6, f7) schedule_taps(0.0);

  always @(fir_next) begin
    advance_to($realtime);
    fir_taps = fir_next;
    g_fir = fir_conductance(fir_taps);
  end

  always @(nrz_next) begin
    advance_to($realtime);
    nrz_tap = nrz_next;
  end

endmodule
