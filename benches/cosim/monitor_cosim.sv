// d_cosim lists every port bit by position, and vlnggen reorders separate ports, so the monitor is reached
// through one packed input and one packed output, most significant bit first in the instance line
module monitor_cosim (
  input  logic [25:0] pins_in,
  output logic [21:0] pins_out
);

  logic ref_clk;
  logic reset_n;
  logic enable;
  logic hold;
  logic [5:0] start_code;
  logic [15:0] hit;

  assign {ref_clk, reset_n, enable, hold, start_code, hit} = pins_in;

  // run and stop requests
  // a level on enable stands in for the RUN writes, registered once as regs does
  logic enable_seen;
  logic run_request;
  logic stop_request;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      enable_seen <= 1'b0;
      run_request <= 1'b0;
      stop_request <= 1'b0;
    end else begin
      enable_seen <= enable;
      run_request <= enable && !enable_seen;
      stop_request <= !enable && enable_seen;
    end
  end

  logic arm;
  logic clear;
  logic [5:0] coarse_code;
  logic [2:0] dither;
  logic [1:0] state_code;
  logic done;
  logic [5:0] frozen_code;
  logic start_error;
  logic range_error;

  // the histogram and the calibration stay inside, because a d_cosim port bit is set through a 32-bit shift
  /* verilator lint_off UNUSEDSIGNAL */
  logic arm_refused;
  logic [16:0][11:0] histogram;
  logic cal_busy;
  logic cal_done;
  logic cal_clip;
  logic [5:0] cal_base;
  logic [18:0] cal_sum_upper;
  logic [18:0] cal_sum_lower;
  /* verilator lint_on UNUSEDSIGNAL */

  monitor_fsm monitor (
    .ref_clk(ref_clk),
    .reset_n(reset_n),
    .locked(1'b1),
    .restart(1'b0),
    .run_request(run_request),
    .stop_request(stop_request),
    .clear_request(1'b0),
    .cal_request(1'b0),
    .hold(hold),
    .start_code(start_code),
    .hit(hit),
    .arm(arm),
    .clear(clear),
    .coarse_code(coarse_code),
    .dither(dither),
    .state_code(state_code),
    .done(done),
    .frozen_code(frozen_code),
    .arm_refused(arm_refused),
    .start_error(start_error),
    .range_error(range_error),
    .histogram(histogram),
    .cal_busy(cal_busy),
    .cal_done(cal_done),
    .cal_clip(cal_clip),
    .cal_base(cal_base),
    .cal_sum_upper(cal_sum_upper),
    .cal_sum_lower(cal_sum_lower)
  );

  assign pins_out = {coarse_code, dither, arm, clear, state_code, done, frozen_code, start_error, range_error};

endmodule
