`timescale 1ns/10ps

module en_pulse;

  logic       en = 1'b0;
  logic       bias_ok = 1'b0;

  integer seed = 30;
  int     pulses = 0;

  `include "harness.svh"

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * ($unsigned($random(seed)) % 100001) / 100000.0;
  endfunction

  task automatic new_offsets();
    channel_i.offset_mv = uniform(-120.0, 120.0);
    channel_q.offset_mv = uniform(-120.0, 120.0);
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

  // an input low for a while in decision cycle 1 to 6, at a chosen phase of the clock
  task automatic pulse_trial(input bit on_bias, input real width, input int cycle, input real phase);
    realtime released_at;
    @(posedge clk);
    #(200.3);
    en = 1'b1;
    bias_ok = 1'b1;
    new_offsets();
    released_at = $realtime;
    wait (board.edges == 5 + cycle);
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

  real widths [3] = '{20.0, 60.0, 150.0};

  initial begin
    for (int w = 0; w < 3; w++)
      for (int cycle = 1; cycle <= 6; cycle++)
        for (int phase = 0; phase < 8; phase++)
          pulse_trial(1'b0, widths[w], cycle, 0.3 + 12.5 * phase);
    for (int w = 0; w < 3; w++)
      for (int cycle = 1; cycle <= 6; cycle += 2)
        pulse_trial(1'b1, widths[w], cycle, 37.3);
    board.check(board.searches == pulses, $sformatf("%0d searches for %0d pulses", board.searches, pulses));
    board.close();
    $finish;
  end

endmodule
