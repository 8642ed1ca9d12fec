// Reset test of the trim engine: no output may be unknown once reset is applied.
`timescale 1ns / 1ps

module trim_engine_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start;
  logic       cmp;
  logic [4:0] code_in;
  logic       load;
  logic [4:0] code;
  logic [7:0] tap_force;
  logic       tap_hold, int1_rst, int2_rst, trim_th, run, ovf, busy, done;

  trim_engine dut (.*);

  always #19.53125 clk = ~clk;

  wire [23:0] outputs = {code, tap_force, tap_hold, int1_rst, int2_rst, trim_th, run, ovf, busy, done};

  int unknown = 0;
  int passed = 0;
  int failed = 0;
  int seed = 11;
  logic checking = 1'b0;

  // every output bit that is X or Z at a sample counts once
  always @(clk) if (checking) begin
    int bad;
    #2;
    bad = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        bad++;
        $display("unknown output bit %0d at %0t", i, $time);
      end
    unknown += bad;
    if (bad == 0) passed++;
    else failed++;
  end

  initial begin
    // inputs unknown while reset is applied
    rst_n   = 1'bx;
    start   = 1'bx;
    cmp     = 1'bx;
    code_in = 5'bx;
    load    = 1'bx;
    #10 rst_n = 1'b0;
    #1 checking = 1'b1;
    repeat (4) @(posedge clk);

    @(negedge clk);
    start   = 1'b0;
    cmp     = 1'b0;
    code_in = 5'd9;
    load    = 1'b0;
    rst_n   = 1'b1;
    repeat (4) @(posedge clk);

    start = 1'b1;
    @(posedge clk);
    start = 1'b0;
    repeat (320) begin
      @(negedge clk);
      cmp = $random(seed) & 1;
    end

    checking = 1'b0;
    $display("unknown outputs: %0d", unknown);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
