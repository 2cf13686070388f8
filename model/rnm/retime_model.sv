`timescale 1fs/1fs

module retime_model (
  input  logic        clk,
  input  logic [15:0] d,
  output logic [15:0] q
);

  // clock to q of the transistor flops, so a reader on the same edge sees the old word as on silicon
  localparam real CLOCK_TO_Q = 20e-12;

  initial q = 16'h0000;

  always @(posedge clk) q <= #(rnm::delay(CLOCK_TO_Q)) d;

endmodule
