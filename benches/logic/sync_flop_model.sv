`timescale 1ps/1fs
module sync_flop #(
  parameter int WIDTH = 4
) (
  input  logic clock,
  input  logic reset_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  // a data change within this many ps of the clock edge resolves to the old or the new value at random
  localparam real APERTURE = 15.0;

  real change_time [0:WIDTH-1];
  logic [WIDTH-1:0] previous;
  logic [WIDTH-1:0] last;
  logic [WIDTH-1:0] captured;
  integer seed;
  integer random_resolutions;
  real edge_time;

  initial begin
    if (!$value$plusargs("sync_seed=%d", seed)) seed = 11;
    random_resolutions = 0;
    last = '0;
    previous = '0;
    for (int i = 0; i < WIDTH; i++) change_time[i] = -1.0e9;
  end

  always @(d) begin
    for (int i = 0; i < WIDTH; i++)
      if (d[i] !== last[i]) begin
        previous[i] = last[i];
        change_time[i] = $realtime;
      end
    last = d;
  end

  always @(posedge clock or negedge reset_n) begin
    if (!reset_n) q <= '0;
    else begin
      edge_time = $realtime;
      captured = d;
      #(APERTURE);
      for (int i = 0; i < WIDTH; i++)
        if (change_time[i] >= edge_time - APERTURE && change_time[i] <= edge_time + APERTURE) begin
          random_resolutions = random_resolutions + 1;
          captured[i] = ($random(seed) & 1) ? d[i] : previous[i];
        end
      q <= captured;
    end
  end

endmodule
