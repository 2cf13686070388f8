`timescale 1fs/1fs

module div2_model (
  input  logic clk,
  output logic q
);

  initial q = 1'b0;

  always @(posedge clk) q <= ~q;

endmodule
