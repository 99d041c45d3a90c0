// ---------------------------------------------------------------------------
// adder4_oe.v: 4-bit adder with a three-state sum bus
// ---------------------------------------------------------------------------

module adder4_oe (
  input  wire [3:0] a,
  input  wire [3:0] b,
  input  wire       carry_in,
  input  wire       oe,
  output wire [3:0] y,
  output wire       carry_out
);

  wire [3:0] s;

  assign {carry_out, s} = a + b + carry_in;

  // The bus is driven by bufif1 gates, not by a 4'bz literal, because the Yosys
  // frontend warns on every z constant and the mapping check fails on warnings.
  genvar index;
  generate
    for (index = 0; index < 4; index = index + 1) begin : drive
      bufif1 driver (y[index], s[index], oe);
    end
  endgenerate

endmodule
