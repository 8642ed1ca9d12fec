// RC trim search, capacitor code register and integrator reset control of the modulator.
`timescale 1ns / 1ps

module trim_engine #(
    parameter int RAMP_CLOCKS    = 9,   // N: ramp length of one trial
    parameter int COMPARE_CLOCKS = 17,  // M: integrator 2 free before the decision edge
    parameter int RESET_CLOCKS   = 2,
    parameter int RUN_LIMIT      = 48   // equal bits that count as overload
) (
    input  logic       clk,
    input  logic       rst_n,          // enable, active low reset
    input  logic       start,
    input  logic       cmp,            // SR latch output, 1 when integrator 2 sits positive
    input  logic [4:0] code_in,
    input  logic       load,
    output logic [4:0] code,
    output logic [7:0] tap_force,
    output logic       tap_hold,
    output logic       int1_rst,
    output logic       int2_rst,
    output logic       trim_th,        // turns on the threshold pair Rth into integrator 2
    output logic       run,
    output logic       ovf,
    output logic       busy,
    output logic       done
);

  // TAP PATTERNS
  // A tap at 0 drives VREFP into vgp and VREFN into vgn, so five zeros ramp
  // integrator 1 positive with a quarter of the full DAC current. Q0 is 1 in
  // the balanced pattern, so the NRZ tap then opposes a positive Vo1. The
  // second pass inverts both patterns: integrator 1 ramps negative, and Q0 = 0
  // reverses the NRZ tap and, through the trim_switch pair, the threshold.
  localparam logic [7:0] TapsBalanced = 8'b0101_0101;
  localparam logic [7:0] TapsRamp     = 8'b0101_0100;

  localparam logic [4:0] CodeReset = 5'd16;

  typedef enum logic [3:0] {
    Wake,       // both integrators reset after enable
    Convert,
    Overload,
    TrialReset,
    Release,    // integrator 1 free one clock before its ramp
    Ramp,
    Settle,     // taps back to balanced, Q0 settles before integrator 2 is freed
    Compare,    // integrator 2 integrates Vo1 against the threshold
    Decide,     // entered on the decision edge, integrator 2 still free
    Finish
  } state_t;

  // COUNTER WIDTHS
  // run_length counts to RUN_LIMIT - 1, count to the longest phase less one
  localparam int RunWidth = $clog2(RUN_LIMIT);
  localparam int LongestPhase = RAMP_CLOCKS > COMPARE_CLOCKS
                              ? (RAMP_CLOCKS > RESET_CLOCKS ? RAMP_CLOCKS : RESET_CLOCKS)
                              : (COMPARE_CLOCKS > RESET_CLOCKS ? COMPARE_CLOCKS : RESET_CLOCKS);
  localparam int CountWidth = LongestPhase > 2 ? $clog2(LongestPhase) : 1;

  state_t                state, state_next;
  logic [CountWidth-1:0] count, count_next;
  logic [2:0]            bit_index, bit_index_next;
  logic [4:0]            code_next;
  logic                  reversed, reversed_next;       // second pass, ramp negative
  logic [4:0]            code_first, code_first_next;   // code of the first pass
  logic                  done_next;
  logic                  last_bit;
  logic [RunWidth-1:0]   run_length, run_length_next;
  logic                  start_last;                   // start one clock earlier
  wire                   start_rise = start && !start_last;

  function automatic logic searching(state_t s);
    searching = s == TrialReset || s == Release || s == Ramp || s == Settle ||
                s == Compare || s == Decide || s == Finish;
  endfunction

  // MEAN OF THE TWO PASSES
  // An offset of OTA1, OTA2 or the comparator moves the two passes' trip
  // points by d LSB in opposite directions, so (first + second) / 2 lies
  // within half an LSB of the ideal code for any d. An odd sum is a tie that
  // the two codes cannot resolve, and every fixed rule for it has the same
  // worst case: 0.5 LSB with no offset, 0.5 + |d| LSB for |d| under 0.5, and
  // under 1 LSB for any d, where a single pass gives 0.5 + |d|. Ties go to
  // the even code, so over the code range they fall both ways and add no
  // mean error. Rounding up or down would shift the mean by up to 0.25 LSB.
  function automatic logic [4:0] mean_code(logic [4:0] first, logic [4:0] second);
    logic [5:0] sum;
    sum = first + second;
    return 5'((sum + ((sum >> 1) & 6'd1)) >> 1);  // adds 1 where sum / 2 rounds down to odd
  endfunction

  // NEXT STATE
  always_comb begin
    state_next      = state;
    count_next      = count + 1'b1;
    bit_index_next  = bit_index;
    code_next       = code;
    done_next       = done;
    run_length_next = run_length;
    reversed_next   = reversed;
    code_first_next = code_first;

    if (!searching(state) && start_rise) begin
      state_next     = TrialReset;
      count_next     = '0;
      bit_index_next = 3'd4;
      code_next      = 5'b10000;
      done_next      = 1'b0;
      reversed_next  = 1'b0;
    end else begin
      if (!searching(state) && load)
        code_next = code_in;

      case (state)
        Wake, Overload:
          if (count == RESET_CLOCKS - 1) begin
            state_next      = Convert;
            run_length_next = '0;
          end

        // run_length counts equal samples of cmp, the first one included;
        // count holds through conversion
        Convert: begin
          count_next = count;
          if (run_length != '0 && cmp == last_bit) begin
            if (run_length == RUN_LIMIT - 1) begin
              state_next = Overload;
              count_next = '0;
            end else begin
              run_length_next = run_length + 1'b1;
            end
          end else begin
            run_length_next = RunWidth'(1);
          end
        end

        TrialReset:
          if (count == RESET_CLOCKS - 1) state_next = Release;

        Release: begin
          state_next = Ramp;
          count_next = '0;
        end

        Ramp:
          if (count == RAMP_CLOCKS - 1) state_next = Settle;

        Settle: begin
          state_next = Compare;
          count_next = '0;
        end

        Compare:
          if (count == COMPARE_CLOCKS - 1) state_next = Decide;

        // cmp now holds the decision taken on the edge that entered Decide.
        // An overshoot keeps the bit, which is cmp = 1 in the first pass and
        // cmp = 0 in the second.
        Decide: begin
          count_next = '0;
          if (cmp == reversed) code_next[bit_index] = 1'b0;
          if (bit_index == 3'd0 && !reversed) begin
            state_next      = TrialReset;
            bit_index_next  = 3'd4;
            code_first_next = code_next;
            code_next       = 5'b10000;
            reversed_next   = 1'b1;
          end else if (bit_index == 3'd0) begin
            state_next    = Finish;
            code_next     = mean_code(code_first, code_next);
            reversed_next = 1'b0;
          end else begin
            state_next = TrialReset;
            bit_index_next = bit_index - 3'd1;
            code_next[bit_index-3'd1] = 1'b1;
          end
        end

        Finish:
          if (count == RESET_CLOCKS - 1) begin
            state_next      = Convert;
            done_next       = 1'b1;
            run_length_next = '0;
          end

        default: state_next = Wake;
      endcase
    end
  end

  // OUTPUT DECODE
  // Outputs are decoded from the next state and registered, so the analog
  // blocks never see a decode glitch.
  typedef struct packed {
    logic [7:0] tap_force;
    logic       tap_hold;
    logic       int1_rst;
    logic       int2_rst;
    logic       trim_th;
    logic       ovf;
    logic       run;
  } controls_t;

  function automatic controls_t decode(state_t s, logic second);
    controls_t c;
    c.tap_force = second ? ~TapsBalanced : TapsBalanced;
    c.tap_hold  = 1'b1;
    c.int1_rst  = 1'b1;
    c.int2_rst  = 1'b1;
    c.trim_th   = 1'b0;
    c.ovf       = 1'b0;
    c.run       = 1'b0;
    case (s)
      Convert: begin
        c.tap_hold = 1'b0;
        c.int1_rst = 1'b0;
        c.int2_rst = 1'b0;
        c.run      = 1'b1;
      end
      Overload: begin
        c.ovf = 1'b1;
        c.run = 1'b1;
      end
      Ramp: begin
        c.tap_force = second ? ~TapsRamp : TapsRamp;
        c.int1_rst  = 1'b0;
      end
      Release, Settle: c.int1_rst = 1'b0;
      // Integrator 2 stays free through Decide, so the comparator's decision
      // edge falls a whole clock before integrator 2 is reset again.
      Compare, Decide: begin
        c.int1_rst = 1'b0;
        c.int2_rst = 1'b0;
        c.trim_th  = 1'b1;
      end
      default: ;
    endcase
    return c;
  endfunction

  controls_t controls;

  // REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= Wake;
      count      <= '0;
      bit_index  <= 3'd4;
      code       <= CodeReset;
      done       <= 1'b0;
      last_bit   <= 1'b0;
      run_length <= '0;
      start_last <= 1'b0;
      reversed   <= 1'b0;
      code_first <= CodeReset;
      controls   <= decode(Wake, 1'b0);
      busy       <= 1'b0;
    end else begin
      state      <= state_next;
      count      <= count_next;
      bit_index  <= bit_index_next;
      code       <= code_next;
      done       <= done_next;
      last_bit   <= cmp;
      run_length <= run_length_next;
      start_last <= start;
      reversed   <= reversed_next;
      code_first <= code_first_next;
      controls   <= decode(state_next, reversed_next);
      busy       <= searching(state_next);
    end
  end

  assign tap_force = controls.tap_force;
  assign tap_hold  = controls.tap_hold;
  assign int1_rst  = controls.int1_rst;
  assign int2_rst  = controls.int2_rst;
  assign trim_th   = controls.trim_th;
  assign ovf       = controls.ovf;
  assign run       = controls.run;

endmodule
