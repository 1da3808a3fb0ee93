`timescale 1ns/10ps

module after_ready;

  logic       en = 1'b0;
  logic       bias_ok = 1'b0;

  integer seed = 40;
  bit     holding = 1'b0;
  int     gated_edges = 0;
  int     strobe_edges = 0;
  int     code_changes = 0;
  int     searches = 0;

  `include "draws.svh"

  // edges that the gates pass while ready holds
  always @(posedge dut.sync_gate.GCLK) if (holding) gated_edges++;
  always @(posedge dut.clock_gate.GCLK) if (holding) gated_edges++;
  always @(posedge dut.strobe_gate.GCLK) if (holding) strobe_edges++;
  always @(posedge strobe) if (holding) strobe_edges++;
  always @(code_i or code_q) if (holding) code_changes++;

  task automatic check_search();
    board.check(board.edges == 13, $sformatf("ready on the thirteenth edge (edge %0d)", board.edges));
    board.check(code_i == channel_i.expected_code(),
                $sformatf("code_i %0d, expected %0d", code_i, channel_i.expected_code()));
    board.check(code_q == channel_q.expected_code(),
                $sformatf("code_q %0d, expected %0d", code_q, channel_q.expected_code()));
  endtask

  // New offsets after ready would move the codes if a strobe or a decision got through.
  task automatic hold_ready(input int cycles);
    logic [5:0] frozen_i;
    logic [5:0] frozen_q;
    int         edges_before;
    int         strobes_before;
    int         changes_before;
    frozen_i = code_i;
    frozen_q = code_q;
    edges_before = gated_edges;
    strobes_before = strobe_edges;
    changes_before = code_changes;
    holding = 1'b1;
    channel_i.offset_mv = uniform(-SPREAD_MV, SPREAD_MV);
    channel_q.offset_mv = uniform(-SPREAD_MV, SPREAD_MV);
    repeat (cycles) begin
      @(posedge clk) #0.01;
      board.check(ready === 1'b1 && cmp_en === 1'b0 && strobe === 1'b0,
                  "ready high, comparators off and no strobe while ready holds");
    end
    holding = 1'b0;
    board.check(gated_edges == edges_before,
                $sformatf("%0d gated clock edges in %0d cycles after ready", gated_edges - edges_before, cycles));
    board.check(strobe_edges == strobes_before,
                $sformatf("%0d strobe edges in %0d cycles after ready", strobe_edges - strobes_before, cycles));
    board.check(code_changes == changes_before && code_i === frozen_i && code_q === frozen_q,
                $sformatf("codes frozen over %0d cycles after ready", cycles));
  endtask

  // a release at a chosen phase of the clock, a full search, a long hold, then en or bias_ok low
  task automatic trial(input bit on_bias, input real phase);
    @(posedge clk);
    #(phase);
    channel_i.offset_mv = uniform(-SPREAD_MV, SPREAD_MV);
    channel_q.offset_mv = uniform(-SPREAD_MV, SPREAD_MV);
    en = 1'b1;
    bias_ok = 1'b1;
    #0.01 wait (ready === 1'b1 || board.edges > 20);
    #0.01;
    board.check(ready === 1'b1, "ready after a search");
    check_search();
    searches++;
    hold_ready(pick(100, 300));
    #(uniform(0.3, 99.7));
    if (on_bias)
      bias_ok = 1'b0;
    else
      en = 1'b0;
    #0.01;
    board.check(ready === 1'b0 && cmp_en === 1'b0 && strobe === 1'b0,
                {"ready and cmp_en low at once when ", on_bias ? "bias_ok" : "en", " falls"});
    board.check(code_i === 6'b100000 && code_q === 6'b100000,
                {"mid-scale codes at once when ", on_bias ? "bias_ok" : "en", " falls"});
    #(pick(50, 400));
    en = 1'b0;
    bias_ok = 1'b0;
  endtask

  initial begin
    for (int k = 0; k < 24; k++)
      trial(k % 3 == 2, 0.3 + 4.1 * k);
    board.check(board.searches == searches,
                $sformatf("%0d searches seen for %0d releases", board.searches, searches));
    $display("gated clock edges after ready = %0d, strobe edges = %0d, code changes = %0d",
             gated_edges, strobe_edges, code_changes);
    board.close();
    $finish;
  end

endmodule
