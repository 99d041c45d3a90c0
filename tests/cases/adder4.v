// ---------------------------------------------------------------------------
// adder4.v: 4-bit adder with carry and a comparator
// ---------------------------------------------------------------------------

module adder4 (
  input  wire [3:0] a,
  input  wire [3:0] b,
  input  wire       carry_in,
  output wire [3:0] sum,
  output wire       carry_out,
  output wire       a_less
);

  assign {carry_out, sum} = a + b + carry_in;
  assign a_less           = a < b;

endmodule
