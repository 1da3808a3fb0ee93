`timescale 1ns/10ps

module residual;

  logic       en = 1'b0;
  logic       bias_ok = 1'b0;

  `include "channel_model.svh"

  real steps_mv [3] = '{5.0, 6.0, MODEL_STEP_MV};
  real comparator_offsets_mv [3] = '{0.0, MODEL_COMPARATOR_OFFSET_MV, -MODEL_COMPARATOR_OFFSET_MV};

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

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // With ready high the dac's fixed unit centres the code, so the output ends within half a step of
  // the comparator's own threshold. The Q channel sees the mirrored offset, so both directions of
  // the search are swept at once.
  initial begin
    foreach (steps_mv[s])
      foreach (comparator_offsets_mv[c]) begin
        real step_mv;
        real threshold_mv;
        real worst_mv;
        int  points;
        step_mv = steps_mv[s];
        threshold_mv = comparator_offsets_mv[c];
        worst_mv = 0.0;
        channel_i.step_mv = step_mv;
        channel_q.step_mv = step_mv;
        channel_i.comparator_offset_mv = threshold_mv;
        channel_q.comparator_offset_mv = threshold_mv;
        points = $rtoi(20.0 * step_mv + 0.5);
        for (int k = 0; k <= points; k++) begin
          real offset_mv;
          real left_i;
          real left_q;
          offset_mv = -step_mv + 0.1 * k;
          search(offset_mv);
          left_i = channel_i.output_mv(code_i, ready) - threshold_mv;
          left_q = channel_q.output_mv(code_q, ready) - threshold_mv;
          board.check(code_i == channel_i.expected_code() && code_q == channel_q.expected_code(),
                      $sformatf("search result at offset %0.1f mV", offset_mv));
          board.check(magnitude(left_i) <= step_mv / 2.0 + 1e-9,
                      $sformatf("step %0.3f mV, threshold %0.3f mV, offset %0.1f mV: code_i %0d %s",
                                step_mv, threshold_mv, offset_mv, code_i,
                                $sformatf("leaves %0.3f mV", left_i)));
          board.check(magnitude(left_q) <= step_mv / 2.0 + 1e-9,
                      $sformatf("step %0.3f mV, threshold %0.3f mV, offset %0.1f mV: code_q %0d %s",
                                step_mv, threshold_mv, offset_mv, code_q,
                                $sformatf("leaves %0.3f mV", left_q)));
          if (magnitude(left_i) > magnitude(worst_mv))
            worst_mv = left_i;
          if (magnitude(left_q) > magnitude(worst_mv))
            worst_mv = left_q;
          en = 1'b0;
          bias_ok = 1'b0;
        end
        $display("worst residual at a %0.3f mV step and a %0.3f mV threshold = %0.3f mV %s",
                 step_mv, threshold_mv, worst_mv, $sformatf("(bound %0.3f mV)", step_mv / 2.0));
      end
    board.close();
    $finish;
  end

endmodule
