`timescale 1fs/1fs

// the test hooks start from the parameters, and a bench may write the variables of the same names
// hierarchically (pll.freq_scale, pll.pin_hz) to change them part-way through a run
module pll_model #(
  parameter real FREQ_SCALE = 1.0,
  parameter real PIN_HZ = 0.0,
  parameter real DRIFT_HZ_PER_S = 0.0,
  parameter real DRIFT_START_S = 0.0,
  parameter real FB_JITTER_S = 0.0,
  parameter int unsigned JITTER_SEED = 1
) (
  input  logic       ref_clk,
  input  logic [3:0] band,
  input  logic [3:0] icp,
  input  logic [3:0] m,
  input  logic       preset,
  input  logic       floor_settle,
  input  logic       locked,
  output logic       fb,
  output logic       clk_out
);

  real freq_scale = FREQ_SCALE;
  real pin_hz = PIN_HZ;
  real drift_hz_per_s = DRIFT_HZ_PER_S;
  real drift_start_s = DRIFT_START_S;
  real fb_jitter_s = FB_JITTER_S;
  real table_shift_v = 0.0;

  logic bias_ready;
  logic up, dn;
  logic ring, divider_tap, half;
  logic loop_closed;
  real current, vc, vctrl;

  assign loop_closed = (preset === 1'b0);

  bias_model u_bias (.ready(bias_ready));

  pfd_model u_pfd (.ref_clk(ref_clk), .fb(fb), .up(up), .dn(dn));

  cp_model u_cp (
    .up(up), .dn(dn), .icp(icp), .bias_ready(bias_ready), .loop_closed(loop_closed), .vc(vc), .current(current)
  );

  lpf_model u_lpf (.current(current), .preset(preset), .locked(locked), .vc(vc), .vctrl(vctrl));

  vco_model u_vco (
    .vctrl(vctrl), .band(band), .bias_ready(bias_ready), .floor_settle(floor_settle), .freq_scale(freq_scale),
    .pin_hz(pin_hz),
    .drift_hz_per_s(drift_hz_per_s), .drift_start_s(drift_start_s), .table_shift_v(table_shift_v), .out(ring)
  );

  buf_model u_buf (.in(ring), .out(clk_out), .div(divider_tap));

  div2_model u_div2 (.clk(divider_tap), .q(half));

  divm_model #(.SEED(JITTER_SEED)) u_divm (.clk(half), .m(m), .jitter_s(fb_jitter_s), .fb(fb));

endmodule
