`timescale 1fs/1fs

module buf_model (
  input  logic in,
  output logic out,
  output logic div
);

  real delay;

  initial begin
    out = 1'b0;
    div = 1'b0;
    delay = rnm::delay(rnm::positive("buf_delay_s"));
  end

  // one assignment for each edge, because Verilator takes the right-hand side when the delay ends
  always @(posedge in) begin
    out <= #(delay) 1'b1;
    div <= #(delay) 1'b1;
  end

  always @(negedge in) begin
    out <= #(delay) 1'b0;
    div <= #(delay) 1'b0;
  end

endmodule
