// Icarus testbench of the modulator model with the trim engine in its loop.
`timescale 1ns / 1fs

module ctdsm_model_tb #(
    parameter real CLOCK_PERIOD = 39.0625e-9,
    parameter int  SUBSTEPS = 16,
    parameter bit  AT_TRIM = 1'b0,
    parameter real JITTER = 0.0,
    parameter int  SEED = 1,
    parameter bit  NOISE_ON = 1'b1,
    parameter int  SOURCE_STEPS = 16,        // input source updates a clock
    parameter int  TRIM_CLOCKS = 400         // search time-out
);

  localparam real Period = CLOCK_PERIOD * 1e9;   // ns
  localparam real Pi = 3.14159265358979;
  localparam real EngineDelay = 0.2;              // ns, as the loop bench's co-simulation

  // SUPPLIES AND REFERENCE
  real vdd = 1.2, vss = 0.0, vrefp = 0.9, vrefn = 0.1, ibias = 10e-6;

  // CLOCK AND ENABLE
  // Rising edges fall on (k + 0.5) periods and enable rises after 1.25
  // periods, as in the transistor loop bench, so bit k is the same clock there.
  logic clk = 1'b0;
  logic en = 1'b0;

  initial begin
    #(Period / 2.0);
    forever begin
      clk = 1'b1;
      #(Period / 2.0);
      clk = 1'b0;
      #(Period / 2.0);
    end
  end

  initial #(1.25 * Period) en = 1'b1;

  // TRIM ENGINE
  logic       start = 1'b0, load = 1'b0, cmp;
  logic [4:0] code_in = 5'd16;
  logic [4:0] code;
  logic [7:0] tap_force;
  logic       tap_hold, engine_int1_rst, engine_int2_rst, engine_trim_th, run, ovf, busy, done;

  trim_engine engine (
      .clk(clk), .rst_n(en), .start(start), .cmp(cmp), .code_in(code_in), .load(load),
      .code(code), .tap_force(tap_force), .tap_hold(tap_hold), .int1_rst(engine_int1_rst),
      .int2_rst(engine_int2_rst), .trim_th(engine_trim_th), .run(run), .ovf(ovf), .busy(busy),
      .done(done));

  logic [4:0] b;
  logic [7:0] f;
  logic       hold, int1_rst, int2_rst, trim_th;
  always @* begin
    b        <= #(EngineDelay) code;
    f        <= #(EngineDelay) tap_force;
    hold     <= #(EngineDelay) tap_hold;
    int1_rst <= #(EngineDelay) engine_int1_rst;
    int2_rst <= #(EngineDelay) engine_int2_rst;
    trim_th  <= #(EngineDelay) engine_trim_th;
  end

  // MODEL
  real  inp = 0.25, inn = 0.25;
  logic dout, doutb;

  assign cmp = dout;

  ctdsm_model #(
`include "model_params.svh"
      .CLOCK_PERIOD(CLOCK_PERIOD), .SUBSTEPS(SUBSTEPS), .AT_TRIM(AT_TRIM), .JITTER(JITTER),
      .SEED(SEED), .NOISE_ON(NOISE_ON)
  ) dut (
      .vdd(vdd), .vss(vss), .inp(inp), .inn(inn), .vrefp(vrefp), .vrefn(vrefn), .ibias(ibias),
      .clk(clk), .en(en), .b0(b[0]), .b1(b[1]), .b2(b[2]), .b3(b[3]), .b4(b[4]), .hold(hold),
      .f0(f[0]), .f1(f[1]), .f2(f[2]), .f3(f[3]), .f4(f[4]), .f5(f[5]), .f6(f[6]), .f7(f[7]),
      .int1_rst(int1_rst), .int2_rst(int2_rst), .trim_th(trim_th), .dout(dout), .doutb(doutb));

  // INPUT SOURCE
  // Differential DC (+vin) or a sine of +amplitude with +cycles periods in
  // +count clocks, around the common mode +cm.
  string mode, source, bits_path;
  real   common_mode, level, amplitude;
  int    cycles, first, count, stored_code;

  function automatic real required_real(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "plusarg +%s is missing", name);
    return value;
  endfunction

  function automatic int required_int(input string name);
    int value;
    if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "plusarg +%s is missing", name);
    return value;
  endfunction

  task automatic drive_sine();
    real frequency = cycles / (count * CLOCK_PERIOD);
    real t;
    forever begin
      t = $realtime * 1e-9;
      inp = common_mode + amplitude / 2.0 * $sin(2.0 * Pi * frequency * t);
      inn = common_mode - amplitude / 2.0 * $sin(2.0 * Pi * frequency * t);
      #(Period / SOURCE_STEPS);
    end
  endtask

  // BITSTREAM
  // Bit k is the latch output at the falling edge after rising edge k, as the
  // shift register takes it.
  int bits_file;
  int clock_index = 0;
  int overloads = 0;
  int record_overloads = 0;

  always @(posedge ovf) begin
    overloads++;
    if (clock_index >= first) record_overloads++;
  end

  always @(negedge clk) begin
    if (mode == "convert" && clock_index >= first && clock_index < first + count)
      $fwrite(bits_file, "%0d\n", dout);
    clock_index++;
  end

  // SEQUENCE
  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "plusarg +mode is missing");
    if (!$value$plusargs("cm=%f", common_mode)) $fatal(1, "plusarg +cm is missing");
    inp = common_mode;
    inn = common_mode;

    if (mode == "trim") begin
      if (!AT_TRIM) $fatal(1, "a trim run needs AT_TRIM = 1");
      repeat (4) @(posedge clk);
      start <= 1'b1;
      @(posedge clk);
      start <= 1'b0;
      repeat (TRIM_CLOCKS) begin
        @(posedge clk);
        if (done) break;
      end
      if (!done) $fatal(1, "trim search did not finish in %0d clocks", TRIM_CLOCKS);
      $display("code = %0d", code);
      $finish;
    end

    if (mode != "convert") $fatal(1, "unknown +mode=%s", mode);
    if (AT_TRIM) $fatal(1, "a conversion run needs AT_TRIM = 0");
    stored_code = required_int("code");
    first = required_int("first");
    count = required_int("count");
    if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "plusarg +bits is missing");
    if (!$value$plusargs("source=%s", source)) $fatal(1, "plusarg +source is missing");
    bits_file = $fopen(bits_path, "w");
    if (bits_file == 0) $fatal(1, "cannot write %s", bits_path);

    if (source == "dc") begin
      level = required_real("vin");
      inp = common_mode + level / 2.0;
      inn = common_mode - level / 2.0;
    end else if (source == "sine") begin
      amplitude = required_real("amplitude");
      cycles = required_int("cycles");
      fork
        drive_sine();
      join_none
    end else begin
      $fatal(1, "unknown +source=%s", source);
    end

    // stored code written back at power-up
    code_in = stored_code[4:0];
    load = 1'b1;
    wait (en);
    repeat (2) @(posedge clk);
    load <= 1'b0;
    @(posedge clk);
    if (code !== stored_code[4:0]) $fatal(1, "code %0d did not load", stored_code);

    wait (clock_index >= first + count);
    $fclose(bits_file);
    $display("bits = %0d", count);
    $display("overload = %0d", overloads);
    $display("overload_in_record = %0d", record_overloads);
    $finish;
  end

endmodule
