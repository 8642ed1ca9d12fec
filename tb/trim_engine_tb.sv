// Self-checking bench of the trim engine around the modulator model.
`timescale 1ns / 1fs

// RC_SCALE multiplies every resistance of the model's parameter file, which
// the script writes for each case. RC_NOMINAL is the loop study's R1 C1.
module trim_engine_tb #(
    parameter real RC_SCALE = 1.0,
    parameter real RC_NOMINAL = 229.8,    // ns
    parameter real TRIM_LIMIT = 5.0,      // %, the trimmed RC row's limit
    parameter real OFFSET1 = 2e-3,        // V, OTA1 input offset of the offset case
    parameter real OFFSET2 = 8e-3         // V, OTA2 input offset of the offset case
);

  localparam real Period = 39.0625;
  localparam real EngineDelay = 0.2;
  localparam real InputCommonMode = 0.25;
  localparam logic [7:0] TapsBalanced = 8'b0101_0101;
  localparam logic [7:0] TapsRamp     = 8'b0101_0100;
  localparam int         Trials       = 10;            // two passes of five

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

  // MODULATOR MODEL
  // The engine's outputs reach the model 0.2 ns late, as through the loop
  // bench's co-simulation bridges. For the exact overload counts the
  // comparator input is taken from a stimulus instead of the model. Two more
  // models, one with an OTA1 and one with an OTA2 input offset, follow the
  // same controls, and either can drive cmp instead.
  real        vdd = 1.2, vss = 0.0, vrefp = 0.9, vrefn = 0.1, ibias = 10e-6;
  real        inp = InputCommonMode, inn = InputCommonMode;
  logic       dout, doutb, dout_offset1, doutb_offset1, dout_offset2, doutb_offset2;
  logic       model_drives_cmp = 1'b1;
  int         cmp_source = 0;               // 0 model, 1 OTA1 offset, 2 OTA2 offset
  logic       bit_stimulus = 1'b0;
  logic [4:0] b;
  logic [7:0] f;
  logic       hold, model_int1_rst, model_int2_rst, model_trim_th;
  logic [7:0] stages = 8'h00;

  always @* begin
    b              <= #(EngineDelay) code;
    f              <= #(EngineDelay) tap_force;
    hold           <= #(EngineDelay) tap_hold;
    model_int1_rst <= #(EngineDelay) int1_rst;
    model_int2_rst <= #(EngineDelay) int2_rst;
    model_trim_th  <= #(EngineDelay) trim_th;
  end

  ctdsm_model #(
`include "model_params.svh"
      .NOISE_ON(1'b0), .AT_TRIM(1'b1)
  ) model (
      .vdd(vdd), .vss(vss), .inp(inp), .inn(inn), .vrefp(vrefp), .vrefn(vrefn), .ibias(ibias),
      .clk(clk), .en(rst_n), .b0(b[0]), .b1(b[1]), .b2(b[2]), .b3(b[3]), .b4(b[4]), .hold(hold),
      .f0(f[0]), .f1(f[1]), .f2(f[2]), .f3(f[3]), .f4(f[4]), .f5(f[5]), .f6(f[6]), .f7(f[7]),
      .int1_rst(model_int1_rst), .int2_rst(model_int2_rst), .trim_th(model_trim_th),
      .dout(dout), .doutb(doutb));

  ctdsm_model #(
`include "model_params.svh"
      .NOISE_ON(1'b0), .AT_TRIM(1'b1), .OTA1_OFFSET(OFFSET1)
  ) model_offset1 (
      .vdd(vdd), .vss(vss), .inp(inp), .inn(inn), .vrefp(vrefp), .vrefn(vrefn), .ibias(ibias),
      .clk(clk), .en(rst_n), .b0(b[0]), .b1(b[1]), .b2(b[2]), .b3(b[3]), .b4(b[4]), .hold(hold),
      .f0(f[0]), .f1(f[1]), .f2(f[2]), .f3(f[3]), .f4(f[4]), .f5(f[5]), .f6(f[6]), .f7(f[7]),
      .int1_rst(model_int1_rst), .int2_rst(model_int2_rst), .trim_th(model_trim_th),
      .dout(dout_offset1), .doutb(doutb_offset1));

  ctdsm_model #(
`include "model_params.svh"
      .NOISE_ON(1'b0), .AT_TRIM(1'b1), .OTA2_OFFSET(OFFSET2)
  ) model_offset2 (
      .vdd(vdd), .vss(vss), .inp(inp), .inn(inn), .vrefp(vrefp), .vrefn(vrefn), .ibias(ibias),
      .clk(clk), .en(rst_n), .b0(b[0]), .b1(b[1]), .b2(b[2]), .b3(b[3]), .b4(b[4]), .hold(hold),
      .f0(f[0]), .f1(f[1]), .f2(f[2]), .f3(f[3]), .f4(f[4]), .f5(f[5]), .f6(f[6]), .f7(f[7]),
      .int1_rst(model_int1_rst), .int2_rst(model_int2_rst), .trim_th(model_trim_th),
      .dout(dout_offset2), .doutb(doutb_offset2));

  assign cmp = !model_drives_cmp ? bit_stimulus
             : cmp_source == 1   ? dout_offset1
             : cmp_source == 2   ? dout_offset2
             : dout;

  // taps as the model's register and force select drive them
  always @(negedge clk or negedge rst_n)
    if (!rst_n) stages <= 8'h00;
    else stages <= {stages[6:0], dout};

  wire [7:0] taps = hold ? f : stages;

  function automatic real capacitance(input logic [4:0] c);
    return model.C1_FIXED + (c[0] ? model.C1_BIT0 : 0.0) + (c[1] ? model.C1_BIT1 : 0.0)
           + (c[2] ? model.C1_BIT2 : 0.0) + (c[3] ? model.C1_BIT3 : 0.0) + (c[4] ? model.C1_BIT4 : 0.0);
  endfunction

  // R1 C1 after the search against the loop study's, in %
  function automatic real rc_error_pct(input logic [4:0] c);
    return 100.0 * (model.R1_TRIM * capacitance(c) / (RC_NOMINAL * 1e-9) - 1.0);
  endfunction

  // ROUNDING OF THE TWO PASSES
  // the mean of both codes, ties to the even code
  function automatic logic [4:0] mean_code(input int first, input int second);
    int sum = first + second;
    if (sum % 2 == 0) return sum / 2;
    return ((sum - 1) / 2) % 2 == 0 ? (sum - 1) / 2 : (sum + 1) / 2;
  endfunction

  // ORDER OF EDGES
  // Q0 must sit in the pass's balanced pattern for a whole clock before
  // integrator 2 is freed, and integrator 2 must stay free through the
  // decision edge.
  real        q0_changed = 0.0;
  int         q0_early = 0;
  int         window_errors = 0;
  int         decisions_cut = 0;
  int         released_clocks = 0;
  logic [7:0] balanced_expected = TapsBalanced;

  always @(taps[0]) q0_changed = $realtime;

  always @(taps) begin
    if (taps == TapsRamp) balanced_expected = TapsBalanced;
    if (taps == ~TapsRamp) balanced_expected = ~TapsBalanced;
  end

  always @(negedge model_int2_rst) if (busy) begin
    if ($realtime - q0_changed < Period - 0.01 || taps != balanced_expected) q0_early++;
  end

  // DECISIONS
  // cmp and integrator 1's output as the engine's Decide state sees them,
  // half a clock after the decision edge
  int  decisions = 0;
  bit  decision[Trials];
  real held_at_decision[Trials];

  always @(negedge clk) if (dut.state == dut.Decide && decisions < Trials) begin
    decision[decisions] = cmp;
    held_at_decision[decisions] = cmp_source == 1 ? model_offset1.v1o
                                : cmp_source == 2 ? model_offset2.v1o : model.v1o;
    decisions++;
  end

  // COUNT REGISTER IN CONVERSION
  int count_moved = 0;
  int convert_clocks = 0;
  int count_seen = -1;

  always @(posedge clk) begin
    #5;
    if (dut.state == dut.Convert) begin
      if (count_seen >= 0 && dut.count != count_seen) count_moved++;
      count_seen = dut.count;
      convert_clocks++;
    end else begin
      count_seen = -1;
    end
  end

  always @(posedge clk) begin
    #10;
    released_clocks = int2_rst ? 0 : released_clocks + 1;
    if (trim_th !== (busy && !int2_rst)) window_errors++;
    if (dut.state == dut.Decide && (int2_rst || released_clocks != dut.COMPARE_CLOCKS + 1)) decisions_cut++;
  end

  // SEARCH RUN
  // source picks the model that drives cmp. Each pass's code is rebuilt from
  // the decisions, and the engine must end on their rounded mean.
  task automatic search(input real rc, input int source, output int found, output int first, output int second);
    int ramp_clocks, trials, guard, int1_free, threshold_clocks, search_clocks;
    int q0_early_before, window_before, cut_before;
    bit released_together, second_pass;
    logic [7:0] ramp_seen[Trials];
    real error_pct, best_pct, lsb_pct;
    string label, kind;

    kind = "";
    if (source == 1) kind = "  OTA1 offset";
    if (source == 2) kind = "  OTA2 offset";
    label = $sformatf("rc %0.2f%s", rc, kind);
    search_clocks = Trials * (dut.RESET_CLOCKS + dut.RAMP_CLOCKS + dut.COMPARE_CLOCKS + 3) + dut.RESET_CLOCKS;
    q0_early_before = q0_early;
    window_before = window_errors;
    cut_before = decisions_cut;
    cmp_source = source;
    @(posedge clk);
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;
    decisions = 0;
    #1;
    check(busy && !done, $sformatf("busy after start, %s", label));

    ramp_clocks = 0;
    int1_free = 0;
    threshold_clocks = 0;
    trials = 0;
    guard = 0;
    while (busy && guard < 2 * search_clocks) begin
      @(posedge clk);
      #1;
      guard++;
      int1_free = int1_rst ? 0 : int1_free + 1;
      if (tap_force == TapsRamp || tap_force == ~TapsRamp) begin
        if (ramp_clocks == 0) begin
          check(int1_free >= 2, $sformatf("integrator 1 free before the ramp, %s", label));
          if (trials < Trials) ramp_seen[trials] = tap_force;
        end
        check(int2_rst, $sformatf("integrator 2 in reset during the ramp, %s", label));
        ramp_clocks++;
      end
      else if (ramp_clocks != 0) begin
        check(ramp_clocks == dut.RAMP_CLOCKS, $sformatf("ramp of %0d clocks, %s", ramp_clocks, label));
        check(!int1_rst && int2_rst, $sformatf("integrator 1 holds after the ramp, %s", label));
        ramp_clocks = 0;
        trials++;
      end
      if (trim_th) threshold_clocks++;
    end
    #12;
    released_together = !int1_rst && !int2_rst && !tap_hold && run && !trim_th;

    check(guard == search_clocks, $sformatf("search of %0d clocks, %0d expected, %s", guard, search_clocks, label));
    check(trials == Trials && decisions == Trials,
          $sformatf("%0d trials and %0d decisions, %s", trials, decisions, label));
    for (int t = 0; t < Trials && t < trials; t++) begin
      second_pass = t >= Trials / 2;
      check(ramp_seen[t] == (second_pass ? ~TapsRamp : TapsRamp),
            $sformatf("trial %0d ramps with %b, %s", t, ramp_seen[t], label));
      check(second_pass ? held_at_decision[t] < 0.0 : held_at_decision[t] > 0.0,
            $sformatf("trial %0d holds integrator 1 at %0.4f V, %s", t, held_at_decision[t], label));
    end
    check(threshold_clocks == Trials * (dut.COMPARE_CLOCKS + 1),
          $sformatf("trim_th for %0d clocks, %s", threshold_clocks, label));
    check(q0_early == q0_early_before, $sformatf("Q0 settled before integrator 2 is freed, %s", label));
    check(window_errors == window_before, $sformatf("trim_th only while integrator 2 is free, %s", label));
    check(decisions_cut == cut_before,
          $sformatf("integrator 2 free for %0d clocks through the decision edge, %s", dut.COMPARE_CLOCKS, label));
    check(done, $sformatf("done after the search, %s", label));
    check(released_together, $sformatf("both integrators released on one edge, %s", label));

    // An overshoot keeps the bit: cmp = 1 in the first pass, cmp = 0 in the second.
    first = 0;
    second = 0;
    for (int t = 0; t < Trials / 2; t++) begin
      if (decision[t]) first |= 1 << (4 - t);
      if (!decision[Trials / 2 + t]) second |= 1 << (4 - t);
    end
    check(dut.code_first == first, $sformatf("first pass kept %0d, decisions give %0d, %s",
                                             dut.code_first, first, label));
    check(code == mean_code(first, second), $sformatf("code %0d from passes %0d and %0d, %s",
                                                     code, first, second, label));
    found = code;
    cmp_source = 0;

    // Where the bank can reach nominal, the code must land within the trim
    // limit and within an LSB of the best code; beyond its reach it must rail.
    error_pct = rc_error_pct(code);
    best_pct = rc_error_pct(0);
    for (int c = 1; c < 32; c++)
      if ((rc_error_pct(c) < 0 ? -rc_error_pct(c) : rc_error_pct(c)) < (best_pct < 0 ? -best_pct : best_pct))
        best_pct = rc_error_pct(c);
    lsb_pct = 100.0 * model.R1_TRIM * model.C1_BIT0 / (RC_NOMINAL * 1e-9);
    if (source == 0) begin
      if (rc_error_pct(31) < -TRIM_LIMIT)
        check(code == 5'd31, $sformatf("code %0d, expected 31 beyond the bank, %s", code, label));
      else if (rc_error_pct(0) > TRIM_LIMIT)
        check(code == 5'd0, $sformatf("code %0d, expected 0 beyond the bank, %s", code, label));
      else begin
        check(error_pct >= -TRIM_LIMIT && error_pct <= TRIM_LIMIT,
              $sformatf("trimmed error %0.2f%% outside the limit, %s", error_pct, label));
        check((error_pct < 0 ? -error_pct : error_pct) <= (best_pct < 0 ? -best_pct : best_pct) + lsb_pct,
              $sformatf("code %0d (%0.2f%%) more than an LSB from the best (%0.2f%%), %s",
                        code, error_pct, best_pct, label));
        check(first == second, $sformatf("passes found %0d and %0d with no offset, %s", first, second, label));
      end
    end
    $display("rc %0.3f  code %0d  passes %0d %0d  error %0.2f %%  lsb %0.2f %%%s", rc, code, first, second,
             error_pct, lsb_pct, kind);
  endtask

  // OFFSET CASE
  // The offset moves the two passes' codes apart, two codes or more each way
  // at these sizes, and their mean must stay within an LSB of the
  // offset-free code. A pass cannot move past a rail, so the case needs four
  // codes of room.
  task automatic offset_case(input real rc, input int source, input int clean);
    int found, first, second;
    string label;
    label = $sformatf("rc %0.2f, %s offset", rc, source == 1 ? "OTA1" : "OTA2");
    if (clean < 4 || clean > 27) begin
      $display("rc %0.3f  %s case left out, code %0d near a rail", rc, source == 1 ? "OTA1" : "OTA2", clean);
      return;
    end
    search(rc, source, found, first, second);
    check((first - clean) * (second - clean) < 0 && (first - clean) * (first - clean) >= 4
          && (second - clean) * (second - clean) >= 4,
          $sformatf("single passes at %0d and %0d about %0d, %s", first, second, clean, label));
    check(found - clean <= 1 && clean - found <= 1,
          $sformatf("code %0d more than an LSB from %0d, %s", found, clean, label));
  endtask

  // START HELD HIGH
  // A start that stays high runs one search: done stays high and the code
  // holds until start falls and rises again.
  task automatic held_start();
    int search_clocks, searches, done_low, code_moved;
    bit last_busy;
    logic [4:0] found;
    search_clocks = Trials * (dut.RESET_CLOCKS + dut.RAMP_CLOCKS + dut.COMPARE_CLOCKS + 3) + dut.RESET_CLOCKS;
    searches = 0;
    last_busy = 1'b0;
    @(posedge clk);
    start <= 1'b1;
    repeat (search_clocks + 8) begin
      @(posedge clk);
      #1;
      if (busy && !last_busy) searches++;
      last_busy = busy;
    end
    check(!busy && done, "search over with start held high");
    found = code;
    done_low = 0;
    code_moved = 0;
    repeat (4 * search_clocks) begin
      @(posedge clk);
      #1;
      if (busy && !last_busy) searches++;
      last_busy = busy;
      if (!done) done_low++;
      if (code !== found) code_moved++;
    end
    start <= 1'b0;
    check(searches == 1, $sformatf("%0d searches with start held high", searches));
    check(done_low == 0, $sformatf("done low for %0d clocks with start held high", done_low));
    check(code_moved == 0, $sformatf("code moved in %0d clocks with start held high", code_moved));
    @(posedge clk);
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

  // OVERLOAD FROM THE MODEL
  // 1.2 of full scale must trip the overload reset, and the loop must run
  // without one once the input is back at half of full scale.
  task automatic input_overload();
    int events_high = 0, events_back = 0;
    bit last_ovf = 1'b0;
    inp = InputCommonMode + 0.3;
    inn = InputCommonMode - 0.3;
    repeat (300) begin
      @(posedge clk);
      #1;
      if (ovf && !last_ovf) events_high++;
      last_ovf = ovf;
    end
    inp = InputCommonMode + 0.125;
    inn = InputCommonMode - 0.125;
    repeat (100) @(posedge clk);
    repeat (300) begin
      @(posedge clk);
      #1;
      if (ovf && !last_ovf) events_back++;
      last_ovf = ovf;
    end
    check(events_high > 0, "overload reset at 1.2 of full scale");
    check(events_back == 0, $sformatf("%0d overload resets at half of full scale", events_back));
    check(run && !int1_rst && !int2_rst, "converting at half of full scale");
    $display("overload resets at 1.2 FS in 300 clocks: %0d", events_high);
    inp = InputCommonMode;
    inn = InputCommonMode;
  endtask

  // SEQUENCE
  int clean_code, clean_first, clean_second;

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

    search(RC_SCALE, 0, clean_code, clean_first, clean_second);
    offset_case(RC_SCALE, 1, clean_code);
    offset_case(RC_SCALE, 2, clean_code);
    held_start();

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

    // runs at the limit less one and at the limit
    overload(dut.RUN_LIMIT - 1, 0);
    overload(dut.RUN_LIMIT, 1);
    overload(2 * dut.RUN_LIMIT + 8, 2);
    input_overload();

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

    check(count_moved == 0 && convert_clocks > 1000,
          $sformatf("count moved %0d times in %0d clocks of conversion", count_moved, convert_clocks));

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
