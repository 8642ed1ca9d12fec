// Self-checking bench of the trim engine around a behavioural integrator and comparator.
`timescale 1ns / 1ps

module trim_engine_tb;

  localparam real Period = 39.0625;
  localparam real RcNominal = 229.8;             // R1 C1 in ns
  localparam real HalfLsb = 0.6 / 31.0 / 2.0;    // of nominal C1
  localparam real RampVolts = 0.25 * 0.5;        // 5:3 taps, a quarter of full scale
  localparam int  RampClocks = 16;
  localparam int  CompareClocks = 4;
  // integrator 1's held output at the trip point, and what the NRZ tap alone would give
  localparam real Threshold = RampVolts * RampClocks * Period / (RcNominal * (1.0 + HalfLsb));
  localparam real NrzOnly = 1.33 * Threshold;
  localparam logic [7:0] TapsBalanced = 8'b0101_0101;
  localparam logic [7:0] TapsRamp     = 8'b0101_0100;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       cmp;
  logic [4:0] code_in = 5'd0;
  logic       load = 1'b0;
  logic [4:0] code;
  logic [7:0] tap_force;
  logic       tap_hold, int1_rst, int2_rst, trim_th, run, ovf, busy, done;

  trim_engine dut (.*);

  always #(Period / 2.0) clk = ~clk;

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s (t = %0t)", what, $time);
    end
  endtask

  // BEHAVIOURAL INTEGRATORS AND COMPARATOR
  // Test model only. Integrator 1 is an ideal RC integrator of the tap
  // current, the shift register is flops on the falling edge with the force
  // mux after them. Integrator 2 integrates Vo1 against the NRZ tap (its sign
  // set by Q0) and, with trim_th on, the threshold pair. The comparator
  // decides on every rising edge and its latch holds until the next one.
  real        rc_process = 1.0;
  real        v1 = 0.0;
  real        v2 = 0.0;
  logic [7:0] stages = TapsBalanced;
  logic       model_drives_cmp = 1'b1;
  logic       bit_stimulus = 1'b0;
  real        last_time = 0.0;
  logic [7:0] taps_held = TapsBalanced;
  logic       reset1_held = 1'b1;
  logic       reset2_held = 1'b1;
  logic       threshold_held = 1'b0;
  logic [4:0] code_held = 5'd16;

  wire [7:0] taps = tap_hold ? tap_force : stages;

  function automatic real capacitance(input logic [4:0] c);
    return 0.7 + 0.6 * c / 31.0;
  endfunction

  function automatic int zeros(input logic [7:0] t);
    int n = 0;
    for (int i = 0; i < 8; i++) if (!t[i]) n++;
    return n;
  endfunction

  // integrates over the interval since the last change with the values then in force
  always @(taps, int1_rst, int2_rst, trim_th, code, posedge clk) begin
    real dt, nrz;
    dt = $realtime - last_time;
    last_time = $realtime;
    if (reset2_held) v2 = 0.0;
    else begin
      nrz = taps_held[0] ? -NrzOnly : NrzOnly;
      v2 += (v1 + nrz + (threshold_held ? NrzOnly - Threshold : 0.0)) * dt / Period;
    end
    if (reset1_held) v1 = 0.0;
    else v1 += (2 * zeros(taps_held) - 8) / 8.0 * 0.5 * dt /
               (rc_process * RcNominal * capacitance(code_held));
    taps_held = taps;
    reset1_held = int1_rst;
    reset2_held = int2_rst;
    threshold_held = trim_th;
    code_held = code;
  end

  always @(negedge clk) stages <= {stages[6:0], cmp};

  always @(posedge clk) begin
    #0.001;
    if (model_drives_cmp) cmp <= #3 (v2 > 0.0);
  end

  always @* if (!model_drives_cmp) cmp = bit_stimulus;

  // ORDER OF EDGES
  // Q0 must sit in the balanced pattern for a whole clock before integrator 2
  // is freed, and integrator 2 must stay free through the decision edge.
  real  q0_changed = 0.0;
  int   q0_early = 0;
  int   window_errors = 0;
  int   decisions_cut = 0;
  int   released_clocks = 0;

  always @(taps[0]) q0_changed = $realtime;

  always @(negedge int2_rst) if (busy) begin
    if ($realtime - q0_changed < Period - 0.01 || taps != TapsBalanced) q0_early++;
  end

  always @(posedge clk) begin
    #10;
    released_clocks = int2_rst ? 0 : released_clocks + 1;
    if (trim_th !== (busy && !int2_rst)) window_errors++;
    if (dut.state == dut.Decide && (int2_rst || released_clocks != CompareClocks + 1)) decisions_cut++;
  end

  // REFERENCE SEARCH
  function automatic int expected_code(input real rc);
    int best = 0;
    for (int c = 0; c < 32; c++)
      if (RampVolts * RampClocks * Period / (rc * RcNominal * capacitance(c)) > Threshold) best = c;
    return best;
  endfunction

  // SEARCH RUN
  task automatic search(input real rc);
    int ramp_clocks, trials, guard, int1_free, threshold_clocks;
    int q0_early_before, window_before, cut_before;
    bit released_together;
    int expected;
    real error_pct, lsb_pct;

    rc_process = rc;
    expected = expected_code(rc);
    q0_early_before = q0_early;
    window_before = window_errors;
    cut_before = decisions_cut;
    @(posedge clk);
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;
    #1;
    check(busy && !done, $sformatf("busy after start, rc %0.2f", rc));

    ramp_clocks = 0;
    int1_free = 0;
    threshold_clocks = 0;
    trials = 0;
    guard = 0;
    while (busy && guard < 200) begin
      @(posedge clk);
      #1;
      guard++;
      int1_free = int1_rst ? 0 : int1_free + 1;
      if (tap_force == TapsRamp) begin
        if (ramp_clocks == 0)
          check(int1_free >= 2, $sformatf("integrator 1 free before the ramp, rc %0.2f", rc));
        check(int2_rst, $sformatf("integrator 2 in reset during the ramp, rc %0.2f", rc));
        ramp_clocks++;
      end
      else if (ramp_clocks != 0) begin
        check(ramp_clocks == RampClocks,
              $sformatf("ramp of %0d clocks, rc %0.2f", ramp_clocks, rc));
        check(!int1_rst && int2_rst, $sformatf("integrator 1 holds after the ramp, rc %0.2f", rc));
        ramp_clocks = 0;
        trials++;
      end
      if (trim_th) threshold_clocks++;
    end
    #12;
    released_together = !int1_rst && !int2_rst && !tap_hold && run && !trim_th;

    check(guard < 200, $sformatf("search ends, rc %0.2f", rc));
    check(trials == 5, $sformatf("five trials (%0d), rc %0.2f", trials, rc));
    check(threshold_clocks == 5 * (CompareClocks + 1),
          $sformatf("trim_th for %0d clocks, rc %0.2f", threshold_clocks, rc));
    check(q0_early == q0_early_before, $sformatf("Q0 settled before integrator 2 is freed, rc %0.2f", rc));
    check(window_errors == window_before, $sformatf("trim_th only while integrator 2 is free, rc %0.2f", rc));
    check(decisions_cut == cut_before,
          $sformatf("integrator 2 free for %0d clocks through the decision edge, rc %0.2f", CompareClocks, rc));
    check(done, $sformatf("done after the search, rc %0.2f", rc));
    check(released_together, $sformatf("both integrators released on one edge, rc %0.2f", rc));
    check(code == expected, $sformatf("code %0d, expected %0d, rc %0.2f", code, expected, rc));

    // rounding: the error stays within half an LSB once the code is inside the bank
    error_pct = 100.0 * (rc * capacitance(code) - 1.0);
    lsb_pct = 100.0 * rc * 0.6 / 31.0;
    if (code != 0 && code != 31)
      check(error_pct > 100.0 * HalfLsb - lsb_pct - 0.01 && error_pct < 100.0 * HalfLsb + 0.01,
            $sformatf("rounded error %0.2f%%, rc %0.2f", error_pct, rc));
    $display("rc %0.3f  code %0d  error %0.2f %%  lsb %0.2f %%", rc, code, error_pct, lsb_pct);
  endtask

  // OVERLOAD RUN
  task automatic overload(input int run_bits, input int expected_events);
    int events = 0;
    int reset_clocks = 0;
    bit last_ovf = 1'b0;
    bit stimulus_done = 1'b0;
    model_drives_cmp = 1'b0;
    bit_stimulus = 1'b0;
    fork
      begin
        repeat (4) begin
          @(negedge clk);
          bit_stimulus = ~bit_stimulus;
        end
        repeat (run_bits) @(negedge clk);
        repeat (8) begin
          bit_stimulus = ~bit_stimulus;
          @(negedge clk);
        end
        stimulus_done = 1'b1;
      end
      while (!stimulus_done) begin
        @(posedge clk);
        #1;
        if (ovf) begin
          reset_clocks++;
          if (!last_ovf) events++;
          check(int1_rst && int2_rst && tap_hold && tap_force == TapsBalanced,
                "both integrators reset with balanced taps during ovf");
        end
        last_ovf = ovf;
      end
    join
    check(events == expected_events,
          $sformatf("%0d overload events after %0d equal bits", events, run_bits));
    check(reset_clocks == 2 * events, $sformatf("%0d overload reset clocks", reset_clocks));
    check(!int1_rst && !int2_rst && !tap_hold, "released after overload");
    model_drives_cmp = 1'b1;
  endtask

  // SEQUENCE
  real rc_cases[12] = '{1.00, 0.70, 0.76, 0.85, 0.93, 0.97, 1.03, 1.08, 1.17, 1.26, 1.33, 1.50};

  initial begin
    repeat (3) @(posedge clk);
    #1;
    check(code == 5'd16, "code resets to 16");
    check(int1_rst && int2_rst && tap_hold && tap_force == TapsBalanced && !busy && !done,
          "reset holds integrators with balanced taps");

    @(negedge clk);
    rst_n = 1'b1;
    @(posedge clk);
    #1;
    check(int1_rst && int2_rst, "integrators reset after enable");
    @(posedge clk);
    @(posedge clk);
    #1;
    check(!int1_rst && !int2_rst && run, "integrators released two clocks after enable");

    // stored code at power-up
    code_in <= 5'd7;
    load <= 1'b1;
    @(posedge clk);
    load <= 1'b0;
    #1;
    check(code == 5'd7, "code_in loaded");

    foreach (rc_cases[i]) search(rc_cases[i]);

    // load is ignored while busy
    code_in <= 5'd3;
    @(posedge clk);
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;
    load <= 1'b1;
    repeat (3) @(posedge clk);
    load <= 1'b0;
    #1;
    check(code[4] == 1'b1 && code[3:0] == 4'd0, "load ignored during the search");
    wait (!busy);
    @(posedge clk);

    overload(15, 0);
    overload(16, 1);
    overload(40, 2);

    // enable low during a search
    @(posedge clk);
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;
    repeat (30) @(posedge clk);
    rst_n <= 1'b0;
    #1;
    check(!busy && code == 5'd16 && int1_rst && int2_rst && tap_hold, "enable low aborts the search");
    @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    check(!int1_rst && !int2_rst && !tap_hold, "conversion after enable");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #2_000_000;
    failed++;
    $display("FAIL time-out");
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
