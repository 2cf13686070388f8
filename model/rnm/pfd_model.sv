`timescale 1fs/1fs

module pfd_model (
  input  logic ref_clk,
  input  logic fb,
  output logic up,
  output logic dn
);

  real input_delay;
  real reset_delay;
  bit ready = 0;
  logic both;

  initial begin
    up = 1'b0;
    dn = 1'b0;
    input_delay = rnm::delay(rnm::positive("pfd_delay_s"));
    reset_delay = rnm::delay(rnm::positive("pfd_reset_s"));
    if (input_delay + reset_delay > rnm::delay(0.5e-9))
      $fatal(1, "pfd_model: delays of %g and %g fs would overlap the next edge", input_delay, reset_delay);
    ready = 1;
  end

  // each process waits out its delay; inputs and the reset come far enough apart that none is missed
  always @(posedge ref_clk) if (ready) begin
    #(input_delay);
    up = 1'b1;
  end

  always @(posedge fb) if (ready) begin
    #(input_delay);
    dn = 1'b1;
  end

  assign both = up & dn;

  // an edge that lands while both are set is swallowed by the reset, as in the flops
  always @(posedge both) begin
    #(reset_delay);
    up = 1'b0;
    dn = 1'b0;
  end

endmodule
