`timescale 1ns/10ps

// The analog side reaches the logic through inverters, so these inputs are active low.
module trim_logic (
  input  logic       clk,
  input  logic       en,
  input  logic       bias_ok_n,
  input  logic       cmp_i_n,
  input  logic       cmp_q_n,
  output logic [5:0] code_i,
  output logic [5:0] code_q,
  output logic       strobe,
  output logic       cmp_en,
  output logic       ready
);

  trim core (
    .clk    (clk),
    .en     (en),
    .bias_ok(~bias_ok_n),
    .cmp_i  (~cmp_i_n),
    .cmp_q  (~cmp_q_n),
    .code_i (code_i),
    .code_q (code_q),
    .strobe (strobe),
    .cmp_en (cmp_en),
    .ready  (ready)
  );

endmodule
