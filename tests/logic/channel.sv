`timescale 1ns/10ps

module channel (
  input  logic       strobe,
  input  logic [5:0] code,
  output logic       cmp
);

  `include "channel_model.svh"

  real offset_mv = MODEL_OFFSET_MV;
  real step_mv = MODEL_STEP_MV;
  real comparator_offset_mv = MODEL_COMPARATOR_OFFSET_MV;

  initial cmp = 1'bx;

  // the dac's fixed unit joins the positive input only once ready is high
  function automatic real output_mv(input logic [5:0] level, input logic centred = 1'b0);
    return offset_mv + (2.0 * level - 63.0 + (centred ? 1.0 : 0.0)) * step_mv / 2.0;
  endfunction

  function automatic int expected_code();
    expected_code = 0;
    for (int level = 0; level < 64; level++)
      if (output_mv(6'(level)) <= comparator_offset_mv)
        expected_code = level;
  endfunction

  // comparator: decides at the strobe, the latch holds it while the strobe is low
  always @(posedge strobe)
    if ($isunknown(code))
      cmp <= 1'bx;
    else
      cmp <= output_mv(code) > comparator_offset_mv;

endmodule
