`timescale 1ns/10ps

module trim (
  input  logic       clk,
  input  logic       en,
  input  logic       bias_ok,
  input  logic       cmp_i,
  input  logic       cmp_q,
  output logic [5:0] code_i,
  output logic [5:0] code_q,
  output logic       strobe,
  output logic       cmp_en,
  output logic       ready
);

  localparam logic [5:0] MID_SCALE = 6'b100000;
  localparam logic [3:0] FIRST_DECISION = 4'd4;
  localparam logic [3:0] LAST_DECISION = 4'd9;
  localparam logic [3:0] DONE = 4'd11;

  logic       reset_n_async;
  logic [1:0] sync;
  logic       reset_n;
  logic       sync_enable;
  logic       sync_clock;
  logic       clock_enable;
  logic       gclk;
  logic       gclk_n;
  logic       strobe_clock;
  logic [3:0] step;
  logic [3:0] step_next;
  logic       deciding;
  logic [2:0] bit_index;
  logic [5:0] trial;

  // reset synchroniser
  assign reset_n_async = en & bias_ok;

  // The synchroniser's clock is gated too, since two flops and a gate pin on the free clock would
  // take more than the clock's share of the power-down current, and it stops once ready is high in
  // the final step, so that no edge runs inside the logic while the radio receives. Its gate also
  // stays open while reset_n is not low. In silicon the flops' asynchronous reset pulls reset_n low
  // as soon as en or bias_ok falls, so the clock stops all the same, but a model whose flops start
  // unknown with the reset already low is cleared by the first clock edge instead of entering its
  // first search with an unknown reset_n.
  assign sync_enable = (reset_n_async | reset_n) & ~(ready & (step == DONE));

  sg13g2_lgcp_1 sync_gate (
    .GCLK(sync_clock),
    .CLK (clk),
    .GATE(sync_enable)
  );

  always_ff @(posedge sync_clock or negedge reset_n_async)
    if (!reset_n_async)
      sync <= 2'b00;
    else
      sync <= {sync[0], 1'b1};

  assign reset_n = sync[1];

  // The main gate shuts once ready is high in the final step, so that no clock edge reaches the
  // sequencer or the comparators while the radio receives. Ready alone does not shut it, so that
  // flops that power up with ready high in an unused step still return to idle.
  assign clock_enable = reset_n & ~(ready & (step == DONE));

  // clock gates
  sg13g2_lgcp_1 clock_gate (
    .GCLK(gclk),
    .CLK (sync_clock),
    .GATE(clock_enable)
  );

  // The strobe gate runs on the inverted gated clock, so it is open for the low half of a decision
  // cycle only. Its latch is frozen while the main gate is shut, and the product with deciding
  // keeps a value frozen there from ever reaching the comparators.
  assign gclk_n = ~gclk;

  sg13g2_lgcp_1 strobe_gate (
    .GCLK(strobe_clock),
    .CLK (gclk_n),
    .GATE(deciding)
  );

  assign strobe = strobe_clock & deciding;

  // sequencer
  assign deciding = (step >= FIRST_DECISION) && (step <= LAST_DECISION);
  assign bit_index = 3'(LAST_DECISION - step);
  assign trial = (bit_index == 3'd0) ? 6'b000000 : 6'b000001 << (bit_index - 3'd1);

  always_comb
    if (step < DONE)
      step_next = step + 4'd1;
    else if (step == DONE)
      step_next = DONE;
    else
      step_next = 4'd0;

  always_ff @(posedge gclk or negedge reset_n)
    if (!reset_n) begin
      step <= 4'd0;
      ready <= 1'b0;
    end else begin
      step <= step_next;
      ready <= step_next == DONE;
    end

  // successive approximation
  function automatic logic [5:0] decide(logic [5:0] code, logic above);
    return code & ~(6'(above) << bit_index) | trial;
  endfunction

  always_ff @(posedge gclk or negedge reset_n)
    if (!reset_n) begin
      code_i <= MID_SCALE;
      code_q <= MID_SCALE;
    end else if (deciding) begin
      code_i <= decide(code_i, cmp_i);
      code_q <= decide(code_q, cmp_q);
    end else if (step < FIRST_DECISION) begin
      code_i <= MID_SCALE;
      code_q <= MID_SCALE;
    end

  assign cmp_en = reset_n & ~ready;

endmodule
