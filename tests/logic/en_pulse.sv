`timescale 1ns/10ps

module en_pulse;

  logic       en = 1'b0;
  logic       bias_ok = 1'b0;

  integer seed = 30;
  int     pulses = 0;

  `include "draws.svh"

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

  task automatic check_reset(input string cause);
    board.check(ready === 1'b0 && strobe === 1'b0 && cmp_en === 1'b0,
                {"ready, strobe and cmp_en low at once when ", cause, " falls"});
    board.check(code_i === 6'b100000 && code_q === 6'b100000,
                {"mid-scale codes at once when ", cause, " falls"});
  endtask

  // a full search from the last release: low until the thirteenth edge, then ready and the codes
  task automatic finish_search(input realtime released_at);
    while (ready !== 1'b1 && $realtime < released_at + 2000.0) begin
      @(posedge clk) #0.01;
      if (board.edges < 13)
        board.check(ready === 1'b0, $sformatf("ready low on edge %0d of a fresh search", board.edges));
    end
    board.check(ready === 1'b1 && board.edges == 13, "ready on the thirteenth edge");
    board.check(code_i == channel_i.expected_code(),
                $sformatf("code_i %0d, expected %0d", code_i, channel_i.expected_code()));
    board.check(code_q == channel_q.expected_code(),
                $sformatf("code_q %0d, expected %0d", code_q, channel_q.expected_code()));
  endtask

  // An input low for a while after clock edge 1 to 12 of a search, at a chosen phase of the clock.
  // Edges 1 and 2 release the synchroniser, 3 to 6 settle, 7 to 12 decide.
  task automatic pulse_trial(input bit on_bias, input real width, input int clock_edge,
                            input real phase);
    realtime released_at;
    @(posedge clk);
    #(200.3);
    en = 1'b1;
    bias_ok = 1'b1;
    new_offsets();
    released_at = $realtime;
    wait (board.edges == clock_edge);
    #(phase);
    if (on_bias)
      bias_ok = 1'b0;
    else
      en = 1'b0;
    #0.01 check_reset(on_bias ? "bias_ok" : "en");
    new_offsets();
    #(width - 0.01);
    if (on_bias)
      bias_ok = 1'b1;
    else
      en = 1'b1;
    pulses++;
    finish_search($realtime);
    #(300.0);
    en = 1'b0;
    bias_ok = 1'b0;
  endtask

  real widths [4] = '{1.0, 20.0, 60.0, 150.0};

  initial begin
    foreach (widths[w])
      for (int clock_edge = 1; clock_edge <= 12; clock_edge++)
        for (int phase = 0; phase < 8; phase++)
          pulse_trial(1'b0, widths[w], clock_edge, 0.3 + 12.5 * phase);
    foreach (widths[w])
      for (int clock_edge = 1; clock_edge <= 12; clock_edge++)
        for (int phase = 0; phase < 2; phase++)
          pulse_trial(1'b1, widths[w], clock_edge, 37.3 + 50.0 * phase);
    board.check(board.searches == pulses, $sformatf("%0d searches for %0d pulses", board.searches, pulses));
    board.close();
    $finish;
  end

endmodule
