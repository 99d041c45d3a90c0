// ---------------------------------------------------------------------------
// counter4_oe.v: 4-bit counter with a three-state count bus
// ---------------------------------------------------------------------------

module counter4_oe (
  input  wire       clk,
  input  wire       rst_n,
  input  wire       enable,
  input  wire       oe,
  output wire [3:0] y,
  output wire       carry_out
);

  reg [3:0] count;

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      count <= 4'd0;
    else if (enable)
      count <= count + 4'd1;

  assign carry_out = enable & (&count);

  // The bus is driven by bufif1 gates, not by a 4'bz literal, because the Yosys
  // frontend warns on every z constant and the mapping check fails on warnings.
  genvar index;
  generate
    for (index = 0; index < 4; index = index + 1) begin : drive
      bufif1 driver (y[index], count[index], oe);
    end
  endgenerate

endmodule
