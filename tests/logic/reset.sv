`timescale 1ns/10ps

module reset;

  logic       en;
  logic       bias_ok;

  int unknowns = 0;

  `include "channel_model.svh"
  `include "harness.svh"

  wire [14:0] outputs = {code_i, code_q, strobe, cmp_en, ready};

  // every output bit at 0 or 1, and at its reset level while the reset holds
  task automatic check_known(input string when);
    for (int b = 0; b < 15; b++)
      if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1)
        unknowns++;
    board.check(!$isunknown(outputs), $sformatf("outputs %b known %s", outputs, when));
  endtask

  task automatic check_reset_levels(input string when);
    check_known(when);
    board.check(outputs === {6'b100000, 6'b100000, 3'b000}, $sformatf("reset levels %s", when));
  endtask

  task automatic hold_reset(input string when);
    #0.01 check_reset_levels({"at once ", when});
    repeat (5) begin
      @(negedge clk) check_reset_levels(when);
      @(posedge clk) #0.01 check_reset_levels(when);
    end
  endtask

  task automatic run_search(input real offset_i, input real offset_q);
    channel_i.offset_mv = offset_i;
    channel_q.offset_mv = offset_q;
    en = 1'b1;
    bias_ok = 1'b1;
    repeat (13) begin
      @(negedge clk) check_known("during a search");
      @(posedge clk) #0.01 check_known("during a search");
    end
    board.check(ready === 1'b1, "ready after the search");
    repeat (3) @(posedge clk) #0.01 check_known("after ready");
  endtask

  // Nothing is initialised: every flop and latch starts unknown, as Icarus leaves it.
  initial begin
    #0.3;
    en = 1'b0;
    bias_ok = 1'b0;
    hold_reset("with en and bias_ok low from power-up");

    #(20.3) run_search(MODEL_OFFSET_MV, -MODEL_OFFSET_MV);
    en = 1'b0;
    hold_reset("with en low after ready");

    #(7.7) run_search(-80.0, 51.0);
    bias_ok = 1'b0;
    hold_reset("with bias_ok low after ready");

    #(31.1) en = 1'b1;
    bias_ok = 1'b1;
    repeat (8) @(posedge clk);
    #(61.3) en = 1'b0;
    hold_reset("with en low in mid-search");

    $display("unknowns = %0d", unknowns);
    board.check(unknowns == 0, "no unknown output bits");
    board.close();
    $finish;
  end

endmodule
