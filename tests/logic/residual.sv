`timescale 1ns/10ps

module residual;

  logic       en = 1'b0;
  logic       bias_ok = 1'b0;

  real comparator_offset_mv = 0.0;
  real steps_mv [2] = '{5.0, 6.0};

  `include "harness.svh"

  task automatic search(input real offset_mv);
    channel_i.offset_mv = offset_mv;
    channel_q.offset_mv = -offset_mv;
    #(200.3);
    en = 1'b1;
    bias_ok = 1'b1;
    wait (ready === 1'b1);
    #(10.0);
  endtask

  // The Q channel sees the mirrored offset, so both directions of the search are swept at once.
  initial begin
    if ($value$plusargs("comparator_offset_mv=%f", comparator_offset_mv))
      $display("comparator offset %0.2f mV", comparator_offset_mv);
    channel_i.comparator_offset_mv = comparator_offset_mv;
    channel_q.comparator_offset_mv = comparator_offset_mv;
    foreach (steps_mv[s]) begin
      real step_mv;
      real worst_mv;
      int  points;
      step_mv = steps_mv[s];
      worst_mv = 0.0;
      channel_i.step_mv = step_mv;
      channel_q.step_mv = step_mv;
      points = $rtoi(20.0 * step_mv + 0.5);
      for (int k = 0; k <= points; k++) begin
        real offset_mv;
        real left_i;
        real left_q;
        offset_mv = -step_mv + 0.1 * k;
        search(offset_mv);
        left_i = channel_i.output_mv(code_i, ready);
        left_q = channel_q.output_mv(code_q, ready);
        board.check(code_i == channel_i.expected_code() && code_q == channel_q.expected_code(),
                    $sformatf("search result at offset %0.1f mV", offset_mv));
        board.check(left_i <= step_mv / 2.0 + 1e-9 && left_i >= -step_mv / 2.0 - 1e-9,
                    $sformatf("step %0.1f mV, offset %0.1f mV: code_i %0d leaves %0.2f mV",
                              step_mv, offset_mv, code_i, left_i));
        board.check(left_q <= step_mv / 2.0 + 1e-9 && left_q >= -step_mv / 2.0 - 1e-9,
                    $sformatf("step %0.1f mV, offset %0.1f mV: code_q %0d leaves %0.2f mV",
                              step_mv, offset_mv, code_q, left_q));
        if (left_i < 0.0 ? -left_i > (worst_mv < 0.0 ? -worst_mv : worst_mv)
                         : left_i > (worst_mv < 0.0 ? -worst_mv : worst_mv))
          worst_mv = left_i;
        if (left_q < 0.0 ? -left_q > (worst_mv < 0.0 ? -worst_mv : worst_mv)
                         : left_q > (worst_mv < 0.0 ? -worst_mv : worst_mv))
          worst_mv = left_q;
        en = 1'b0;
        bias_ok = 1'b0;
      end
      $display("worst residual at a %0.1f mV step = %0.2f mV (bound %0.2f mV)",
               step_mv, worst_mv, step_mv / 2.0);
    end
    board.close();
    $finish;
  end

endmodule
