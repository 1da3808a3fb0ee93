`timescale 1ns/10ps

module power_up;

  logic       en = 1'b1;
  logic       bias_ok;

  integer seed = 20;
  int     early_ready = 0;

  `include "draws.svh"

  // Power-up state of every flop and of the three clock gate latches. The synchroniser is written
  // last and through a high level, so that a low reset_n resets the other flops as it would in
  // silicon.
  // The latches are forced before the flops are written: a latch forced open while clk is high
  // passes an edge that a power-up would not, and that edge must act on the old state.
  task scramble(input logic [3:0] step, input logic [1:0] sync);
    logic       ready_bit;
    logic [5:0] code_i_bits;
    logic [5:0] code_q_bits;
    board.armed = 1'b0;
    dut.sync = 2'b11;
    #0.01;
    ready_bit = 1'($random(seed));
    code_i_bits = 6'($random(seed));
    code_q_bits = 6'($random(seed));
    if ($random(seed) & 1)
      force dut.sync_gate.int_fwire_int_GATE = 1'b1;
    else
      force dut.sync_gate.int_fwire_int_GATE = 1'b0;
    if ($random(seed) & 1)
      force dut.clock_gate.int_fwire_int_GATE = 1'b1;
    else
      force dut.clock_gate.int_fwire_int_GATE = 1'b0;
    if ($random(seed) & 1)
      force dut.strobe_gate.int_fwire_int_GATE = 1'b1;
    else
      force dut.strobe_gate.int_fwire_int_GATE = 1'b0;
    fork
      begin
        wait (clk === 1'b0);
        #0.01 release dut.sync_gate.int_fwire_int_GATE;
      end
      begin
        wait (dut.sync_clock === 1'b0);
        #0.01 release dut.clock_gate.int_fwire_int_GATE;
      end
      begin
        wait (dut.gclk === 1'b1);
        #0.01 release dut.strobe_gate.int_fwire_int_GATE;
      end
    join_none
    #0.01;
    dut.step = step;
    dut.ready = ready_bit;
    dut.code_i = code_i_bits;
    dut.code_q = code_q_bits;
    #0.01 dut.sync = sync;
    #0.01;
  endtask

  // half the searches meet the model's three-sigma offset with either sign
  function automatic real new_offset();
    if ($random(seed) & 1)
      return ($random(seed) & 1) ? MODEL_OFFSET_MV : -MODEL_OFFSET_MV;
    return uniform(-SPREAD_MV, SPREAD_MV);
  endfunction

  task automatic new_offsets();
    channel_i.offset_mv = new_offset();
    channel_q.offset_mv = new_offset();
  endtask

  task automatic check_codes();
    board.check(code_i == channel_i.expected_code(),
                $sformatf("code_i %0d, expected %0d", code_i, channel_i.expected_code()));
    board.check(code_q == channel_q.expected_code(),
                $sformatf("code_q %0d, expected %0d", code_q, channel_q.expected_code()));
  endtask

  // ready must stay low from reset until the full search is over
  always @(posedge ready)
    if (board.armed && board.strobes < 6)
      early_ready++;

  // supply ramp with en high: the bias flag is unknown, then low, then rises
  task automatic ramp_trial(input bit at_zero);
    if (!at_zero)
      #(pick(1, 80) + 0.3);
    bias_ok = 1'bx;
    scramble(4'($random(seed)), 2'($random(seed)));
    bias_ok = 1'b0;
    #0.01 board.armed = 1'b1;
    board.check(ready === 1'b0 && strobe === 1'b0 && cmp_en === 1'b0,
                "ready, strobe and cmp_en low at once in reset");
    board.check(code_i === 6'b100000 && code_q === 6'b100000, "mid-scale codes at once in reset");
    new_offsets();
    #(pick(200, 1500) + 0.37);
    bias_ok = 1'b1;
    repeat (12) begin
      @(posedge clk) #0.01;
      board.check(ready === 1'b0, "ready low during the search");
    end
    @(posedge clk) #0.01;
    board.check(ready === 1'b1, "ready on the thirteenth clock edge");
    check_codes();
    #(pick(100, 400));
  endtask

  // no reset at all: a state outside the sequence returns to idle and searches in full
  task automatic unused_state_trial();
    int searches;
    #(pick(1, 80) + 0.3);
    scramble(4'(pick(12, 15)), 2'b11);
    #0.01 board.armed = 1'b1;
    board.strobes = 0;
    board.expect_edges = 0;
    searches = board.searches;
    new_offsets();
    @(posedge clk) #0.01;
    board.check(ready === 1'b0, "ready low after the first edge from an unused state");
    repeat (10) begin
      @(posedge clk) #0.01;
      board.check(ready === 1'b0, "ready low during the search");
    end
    @(posedge clk) #0.01;
    board.check(ready === 1'b1, "ready on the twelfth edge from an unused state");
    board.check(board.searches == searches + 1, "one search from an unused state");
    check_codes();
    board.expect_edges = 13;
    #(pick(100, 400));
  endtask

  initial begin
    ramp_trial(1'b1);
    repeat (199)
      ramp_trial(1'b0);
    repeat (40)
      unused_state_trial();
    board.check(early_ready == 0, $sformatf("ready before a full search (%0d times)", early_ready));
    board.close();
    $finish;
  end

endmodule
