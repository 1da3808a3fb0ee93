  logic       clk = 1'b0;
  logic       cmp_i;
  logic       cmp_q;
  logic [5:0] code_i;
  logic [5:0] code_q;
  logic       strobe;
  logic       cmp_en;
  logic       ready;

  trim dut (.*);
  channel channel_i (.strobe, .code(code_i), .cmp(cmp_i));
  channel channel_q (.strobe, .code(code_q), .cmp(cmp_q));
  scoreboard board (.*);

  always #50 clk = ~clk;
