// Value changes of the trim engine and its cells' pins in the model's testbench, from START on.
`timescale 1ns / 1fs

module engine_dump #(
    parameter real START = 0.0  // ns
);
  initial begin
    $dumpfile("engine.vcd");
    #(START) $dumpvars(0, ctdsm_model_tb.engine);
  end
endmodule
