`timescale 1fs/1fs

// each sampled period of the selected clock is modulated as a sinusoid, from the parameters or from the
// variables of the same names written hierarchically
module monitor_model #(
  parameter real MODULATION_PP_S = 0.0,
  parameter real MODULATION_HZ = 0.0,
  parameter real MODULATION_PHASE = 0.0
) (
  input  logic        ref_clk,
  input  logic        clk,
  input  logic        ext_clk,
  input  logic        sel_ext,
  input  logic        arm,
  input  logic        clear,
  input  logic [5:0]  coarse_code,
  input  logic [2:0]  dither,
  output logic [15:0] hit
);

  real modulation_pp_s = MODULATION_PP_S;
  real modulation_hz = MODULATION_HZ;
  real modulation_phase = MODULATION_PHASE;

  logic start, stop, stop_dithered, start_d, stop_d;
  logic [15:0] captured;
  real step;

  initial begin
    stop_dithered = 1'b0;
    step = rnm::positive("vernier_step_s");
  end

  mon_gate_model u_gate (
    .clk(clk), .ext_clk(ext_clk), .sel_ext(sel_ext), .arm(arm), .clear(clear), .modulation_pp_s(modulation_pp_s),
    .modulation_hz(modulation_hz), .modulation_phase(modulation_phase), .start(start), .stop(stop)
  );

  // the dither cell delays the stop edge by an eighth of a step for each count of its setting
  always @(posedge stop) begin
    if ($isunknown(dither)) $fatal(1, "monitor_model: dither is unknown at %0t", $realtime);
    stop_dithered <= #(rnm::delay(dither * step / 8.0)) 1'b1;
  end

  always @(negedge stop) stop_dithered <= #(rnm::delay(dither * step / 8.0)) 1'b0;

  coarse_line_model u_line (
    .start(start), .stop(stop_dithered), .code(coarse_code), .start_d(start_d), .stop_d(stop_d)
  );

  vernier_model u_vernier (.start_d(start_d), .stop_d(stop_d), .hit(captured));

  // the retime flops load a half reference cycle after the capture
  retime_model u_retime (.clk(~ref_clk), .d(captured), .q(hit));

endmodule
