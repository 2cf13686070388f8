`timescale 1fs/1fs

module bias_model (
  output logic ready
);

  real vdd;
  real start;

  initial begin
    ready = 1'b0;
    vdd = rnm::positive("vdd");
    start = rnm::positive("bias_start_s");

    // supply outside the specification is an error, the models hold nothing beyond it
    if (vdd < 0.665 - 1e-6 || vdd > 0.735 + 1e-6)
      $fatal(1, "bias_model: vdd %g V is outside 0.665 .. 0.735 V", vdd);

    #(rnm::delay(start)) ready = 1'b1;
  end

endmodule
