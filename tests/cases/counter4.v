// ---------------------------------------------------------------------------
// counter4.v: 4-bit counter with enable and asynchronous reset
// ---------------------------------------------------------------------------

module counter4 (
  input  wire       clk,
  input  wire       rst_n,
  input  wire       enable,
  output reg  [3:0] count,
  output wire       carry_out
);

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      count <= 4'd0;
    else if (enable)
      count <= count + 4'd1;

  assign carry_out = enable & (&count);

endmodule
