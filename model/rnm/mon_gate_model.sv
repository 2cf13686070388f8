`timescale 1fs/1fs

// each sampled period is modulated as a sinusoid of modulation_pp_s peak-to-peak at modulation_hz
module mon_gate_model (
  input  logic clk,
  input  logic ext_clk,
  input  logic sel_ext,
  input  logic arm,
  input  logic clear,
  input  real  modulation_pp_s,
  input  real  modulation_hz,
  input  real  modulation_phase,
  output logic start,
  output logic stop
);

  // both paths carry this much before the skew, so a negative skew or modulation never asks for a past event
  localparam real PATH = 50e-12;

  real skew;
  logic ck;
  logic enable = 1'b0;
  logic taken = 1'b0;
  logic started = 1'b0;
  logic stopped = 1'b0;
  real now, shift;

  initial begin
    start = 1'b0;
    stop = 1'b0;
    skew = rnm::param("gate_skew_s");
    if (skew * skew >= PATH * PATH / 4.0) $fatal(1, "mon_gate_model: gate_skew_s %g s is too large", skew);
  end

  assign ck = (sel_ext === 1'b1) ? ext_clk : clk;

  // arm is taken only while ck is low
  always @(ck, arm) if (ck === 1'b0) enable = arm;

  always @(posedge clear) begin
    taken = 1'b0;
    started = 1'b0;
    stopped = 1'b0;
    start <= 1'b0;
    stop <= 1'b0;
  end

  always @(posedge ck) if (clear !== 1'b1 && enable === 1'b1) begin
    if ($isunknown(sel_ext)) $fatal(1, "mon_gate_model: sel_ext is unknown at %0t", $realtime);
    now = $realtime * rnm::FEMTO;
    // a synchroniser takes the release at one edge, so start comes on the next and stop on the one after
    if (!taken) taken = 1'b1;
    else if (!started) begin
      started = 1'b1;
      start <= #(rnm::delay(PATH)) 1'b1;
    end else if (!stopped) begin
      stopped = 1'b1;
      shift = modulation_pp_s / 2.0 * $sin(2.0 * 3.14159265358979 * modulation_hz * now + modulation_phase);
      if (shift * shift >= PATH * PATH / 4.0) $fatal(1, "mon_gate_model: modulation %g s is too large", modulation_pp_s);
      stop <= #(rnm::delay(PATH + skew + shift)) 1'b1;
    end
  end

endmodule
