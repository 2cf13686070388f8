module skovel_ctrl (
  input  logic ref_clk,
  input  logic rst_n,
  input  logic fb,
  output logic [3:0] band,
  output logic [3:0] icp,
  output logic [3:0] m,
  output logic preset,
  output logic floor_settle,
  input  logic [15:0] hit,
  output logic [5:0] coarse_code,
  output logic [2:0] mon_dither,
  output logic arm,
  output logic clear,
  output logic sel_ext,
  input  logic reg_we,
  input  logic [5:0] reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic locked,
  output logic fail
);

  logic reset_n;
  logic [3:0] edges;
  logic lock_declared;
  logic lock_lost;
  logic loop_closed;
  logic search_start;
  logic search_done;
  logic search_failed;
  logic restart;
  logic [2:0] sequencer_state;
  logic [63:0] pump_table;
  logic run_request;
  logic stop_request;
  logic clear_request;
  logic cal_request;
  logic hold;
  logic [5:0] start_code;
  logic [1:0] monitor_state;
  logic monitor_done;
  logic [5:0] frozen_code;
  logic arm_refused;
  logic start_error;
  logic range_error;
  logic [16:0][11:0] histogram;
  logic cal_busy;
  logic cal_done;
  logic cal_clip;
  logic [5:0] cal_base;
  logic [18:0] cal_sum_upper;
  logic [18:0] cal_sum_lower;

  reset_sync reset (
    .clock(ref_clk),
    .reset_in_n(rst_n),
    .reset_out_n(reset_n)
  );

  // the fb domain takes the raw reset, because the first count is only used 50 cycles after release
  lock_detect detector (
    .ref_clk(ref_clk),
    .reset_n(reset_n),
    .fb_reset_n(rst_n),
    .fb(fb),
    .enable(loop_closed),
    .edges(edges),
    .locked(lock_declared),
    .lost(lock_lost)
  );

  band_search search (
    .ref_clk(ref_clk),
    .reset_n(reset_n),
    .start(search_start),
    .cancel(restart),
    .edges(edges),
    .band(band),
    .done(search_done),
    .failed(search_failed)
  );

  sequencer control (
    .ref_clk(ref_clk),
    .reset_n(reset_n),
    .restart(restart),
    .search_done(search_done),
    .search_failed(search_failed),
    .lock_declared(lock_declared),
    .lock_lost(lock_lost),
    .preset(preset),
    .floor_settle(floor_settle),
    .search_start(search_start),
    .loop_closed(loop_closed),
    .locked(locked),
    .fail(fail),
    .state_code(sequencer_state)
  );

  regs registers (
    .ref_clk(ref_clk),
    .reset_n(reset_n),
    .reg_we(reg_we),
    .reg_addr(reg_addr),
    .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata),
    .locked(locked),
    .fail(fail),
    .sequencer_state(sequencer_state),
    .band(band),
    .icp(icp),
    .monitor_state(monitor_state),
    .monitor_done(monitor_done),
    .coarse_code(coarse_code),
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
    .cal_sum_lower(cal_sum_lower),
    .m(m),
    .pump_table(pump_table),
    .restart(restart),
    .run_request(run_request),
    .stop_request(stop_request),
    .clear_request(clear_request),
    .cal_request(cal_request),
    .sel_ext(sel_ext),
    .hold(hold),
    .start_code(start_code)
  );

  // pump code of the band in use
  // the pump is off while preset holds vc, because its current through the preset switch would move vc by tens
  // of millivolts and shift the search's counts
  assign icp = preset ? 4'd0 : pump_table[4 * band +: 4];

  monitor_fsm monitor (
    .ref_clk(ref_clk),
    .reset_n(reset_n),
    .locked(locked),
    .restart(restart),
    .run_request(run_request),
    .stop_request(stop_request),
    .clear_request(clear_request),
    .cal_request(cal_request),
    .hold(hold),
    .start_code(start_code),
    .hit(hit),
    .arm(arm),
    .clear(clear),
    .coarse_code(coarse_code),
    .dither(mon_dither),
    .state_code(monitor_state),
    .done(monitor_done),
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

endmodule
