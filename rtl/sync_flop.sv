module sync_flop #(
  parameter int WIDTH = 4
) (
  input  logic clock,
  input  logic reset_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) q <= '0;
    else q <= d;
  end

endmodule
