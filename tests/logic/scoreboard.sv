`timescale 1ns/10ps

module scoreboard (
  input logic       clk,
  input logic       en,
  input logic       bias_ok,
  input logic       strobe,
  input logic       cmp_en,
  input logic       ready,
  input logic [5:0] code_i,
  input logic [5:0] code_q
);

  int      passed = 0;
  int      failed = 0;
  int      strobes = 0;
  int      edges = 0;
  int      searches = 0;
  int      expect_edges = 13;
  bit      armed = 1'b1;
  realtime last_rise = -1.0;
  realtime last_fall = -1.0;
  wire     released = en & bias_ok;

  task automatic check(input logic condition, input string what);
    if (condition === 1'b1)
      passed++;
    else begin
      failed++;
      $display("fail at %0.2f ns: %s", $realtime, what);
    end
  endtask

  task automatic close();
    $display("%0d passed, %0d failed", passed, failed);
  endtask

  always @(posedge clk) begin
    last_rise = $realtime;
    edges++;
  end

  always @(negedge clk)
    last_fall = $realtime;

  always @(negedge released)
    strobes = 0;

  always @(posedge released)
    edges = 0;

  // strobes only in the low half of a search cycle
  always @(posedge strobe) if (armed) begin
    strobes++;
    check(clk === 1'b0 && $realtime == last_fall, "strobe rises on the falling clock edge");
    check(cmp_en === 1'b1, "comparators enabled while strobed");
    check(ready === 1'b0, "no strobe after ready");
    check(strobes <= 6, "at most six strobes in a search");
  end

  always @(negedge strobe) if (armed)
    check($realtime == last_rise || released !== 1'b1, "strobe falls on the rising clock edge");

  // the code moves only on a rising edge or at reset
  always @(code_i or code_q) if (armed) begin
    check($realtime == last_rise || released !== 1'b1,
          "code changes on the rising clock edge");
    check(ready !== 1'b1 || released !== 1'b1, "code holds while ready");
    check(strobe !== 1'b1 || released !== 1'b1, "code still while strobed");
  end

  always @(posedge ready) if (armed) begin
    searches++;
    check(strobes == 6, $sformatf("six decisions before ready (%0d seen)", strobes));
    if (expect_edges > 0)
      check(edges == expect_edges,
            $sformatf("ready on clock edge %0d after release (edge %0d)", expect_edges, edges));
    #0.01 check(cmp_en === 1'b0, "comparators off after ready");
  end

endmodule
