`timescale 1fs/1fs

module cp_model (
  input  logic       up,
  input  logic       dn,
  input  logic [3:0] icp,
  input  logic       bias_ready,
  input  logic       loop_closed,
  input  real        vc,
  output real        current
);

  // the pump's output devices leave saturation this close to a rail, so the model stops pushing there
  localparam real HEADROOM = 0.05;

  real unit [1:15];
  real mismatch;
  real vdd;
  bit ready = 0;

  initial begin
    current = 0.0;
    vdd = rnm::positive("vdd");
    mismatch = rnm::param("cp_mismatch");
    for (int c = 1; c <= 15; c++) unit[c] = rnm::positive(rnm::indexed("icp", c));
    if (mismatch <= -0.5 || mismatch >= 0.5) $fatal(1, "cp_model: cp_mismatch %g is not a fraction near 0", mismatch);
    for (int c = 2; c <= 15; c++)
      if (unit[c] <= unit[c - 1]) $fatal(1, "cp_model: icp_%0d is not above icp_%0d", c, c - 1);
    ready = 1;
  end

  always @(up, dn, icp, bias_ready, loop_closed, vc) begin
    real source, sink;
    if (ready && bias_ready) begin

      // code checks
      if ($isunknown(icp)) $fatal(1, "cp_model: pump code is unknown at %0t", $realtime);
      if ($isunknown({up, dn})) $fatal(1, "cp_model: up or dn is unknown at %0t", $realtime);
      if (loop_closed === 1'b1 && icp == 4'd0) $fatal(1, "cp_model: pump code 0 with the loop closed at %0t", $realtime);

      source = (up && icp != 0 && vc < vdd - HEADROOM) ? unit[icp] : 0.0;
      sink = (dn && icp != 0 && vc > HEADROOM) ? unit[icp] * (1.0 + mismatch) : 0.0;
      current = source - sink;
    end else begin
      current = 0.0;
    end
  end

endmodule
