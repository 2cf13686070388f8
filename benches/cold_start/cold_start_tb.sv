`timescale 1fs/1fs

module cold_start_tb;

  localparam real REFERENCE = 4e-9;
  localparam real RESET_HOLD = 20e-9;
  localparam real HOLD_AFTER_LOCK = 400e-9;
  localparam real SETTLED = 10e-12;
  localparam int WRITE_CYCLES = 4;

  logic ref_clk = 1'b0;
  logic rst_n;
  logic fb, clk_out;
  logic [3:0] band, icp, m;
  logic preset, floor_settle;
  logic [15:0] hit;
  logic [5:0] coarse_code;
  logic arm, clear, sel_ext;
  logic reg_we = 1'b0;
  logic [5:0] reg_addr = 6'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic locked, fail;

  skovel_ctrl u_ctrl (
    .ref_clk(ref_clk), .rst_n(rst_n), .fb(fb), .band(band), .icp(icp), .m(m), .preset(preset),
    .floor_settle(floor_settle), .hit(hit), .coarse_code(coarse_code), .arm(arm), .clear(clear), .sel_ext(sel_ext),
    .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .locked(locked), .fail(fail)
  );

  pll_model u_pll (
    .ref_clk(ref_clk), .band(band), .icp(icp), .m(m), .preset(preset), .floor_settle(floor_settle),
    .locked(locked), .fb(fb), .clk_out(clk_out)
  );

  assign hit = 16'h0000;

  int n = 16;
  int m_address = 0;
  real limit = 6e-6;
  real shift_from = 0.0;
  real shift_to = 0.0;
  real shift_ramp = 1e-6;
  real shift_hold = 1e-6;
  bit drift_case = 0;
  bit drifting = 0;

  real released, search_start = -1.0, closed = -1.0, lock_at = -1.0;
  real settled_at = -1.0;
  real floor_release = -1.0;
  real ref_edge = 0.0;
  real error, error_at_lock;
  real search_vc_low = 1e9;
  real search_vc_high = -1e9;
  int closings = 0;
  bit lock_lost = 0;
  bit fail_seen = 0;

  always #(rnm::delay(REFERENCE / 2.0)) ref_clk = ~ref_clk;

  function real now();
    return $realtime * rnm::FEMTO;
  endfunction

  // phase error at the detector, fb less ref, for the fb edge nearest each reference edge
  always @(posedge ref_clk) ref_edge = now();

  always @(posedge fb) if (closed >= 0.0) begin
    error = now() - ref_edge;
    if (error > REFERENCE / 2.0) error = error - REFERENCE;
    if (error * error > SETTLED * SETTLED && !drifting) settled_at = now();
  end

  // phase boundaries, the search start from the sequencer's pulse inside the logic
  always @(posedge u_ctrl.search_start) if (rst_n === 1'b1 && search_start < 0.0) search_start = now();

  always @(negedge preset) if (rst_n === 1'b1) begin
    closed = now();
    settled_at = closed;
    closings++;
  end

  always @(negedge floor_settle) if (rst_n === 1'b1) floor_release = now();

  always @(posedge locked) if (lock_at < 0.0) begin
    lock_at = now();
    error_at_lock = error;
  end

  always @(negedge locked) if (lock_at >= 0.0) lock_lost = 1;

  // vc while the preset holds it during the search, where the pump still acts through the switch
  always @(u_pll.vc) if (search_start >= 0.0 && preset === 1'b1 && closed < 0.0) begin
    if (u_pll.vc < search_vc_low) search_vc_low = u_pll.vc;
    if (u_pll.vc > search_vc_high) search_vc_high = u_pll.vc;
  end

  always @(posedge fail) fail_seen = 1;

  task report_drift();
    $display("drift_from_v = %.4f", shift_from);
    $display("drift_to_v = %.4f", shift_to);
    $display("vctrl_locked_v = %.5f", u_pll.vctrl);
  endtask

  initial begin
    void'($value$plusargs("n=%d", n));
    void'($value$plusargs("m_address=%d", m_address));
    void'($value$plusargs("limit_s=%f", limit));
    drift_case = $value$plusargs("drift_from_v=%f", shift_from);
    if (drift_case && !$value$plusargs("drift_to_v=%f", shift_to)) $fatal(1, "cold_start_tb: +drift_to_v is missing");
    void'($value$plusargs("drift_ramp_s=%f", shift_ramp));
    void'($value$plusargs("drift_hold_s=%f", shift_hold));
    if (n < 12 || n > 20 || n % 2 != 0) $fatal(1, "cold_start_tb: N = %0d is not an even ratio in 12 .. 20", n);
    u_pll.table_shift_v = shift_from;

    // reset asserted as an edge, so asynchronous resets see it
    rst_n = 1'b0;

    // M through the register port once the logic's reset synchroniser has let go
    #(rnm::delay(RESET_HOLD));
    @(negedge ref_clk) rst_n = 1'b1;
    released = now();
    $display("n = %0d", n);
    $display("reset_release_s = %.6e", released);
    repeat (WRITE_CYCLES) @(negedge ref_clk);
    reg_we = 1'b1;
    reg_addr = 6'(m_address);
    reg_wdata = 16'(n / 2);
    @(negedge ref_clk);
    reg_we = 1'b0;

    fork
      begin
        wait (locked === 1'b1 || fail_seen);
      end
      begin
        #(rnm::delay(limit));
      end
    join_any
    disable fork;

    if (fail_seen) begin
      $display("cold_start: FAIL asserted at %.6e s", now());
      $finish;
    end
    if (locked !== 1'b1) begin
      $display("cold_start: time-out, no LOCKED within %.3e s of simulated time", limit);
      $finish;
    end
    if (search_start < 0.0) search_start = released;

    // lock held for a while, then the drift case if asked
    #(rnm::delay(HOLD_AFTER_LOCK));
    if (drift_case) begin
      drifting = 1;
      report_drift();
      for (int step = 1; step <= 100; step++) begin
        #(rnm::delay(shift_ramp / 100.0));
        u_pll.table_shift_v = shift_from + (shift_to - shift_from) * step / 100.0;
      end
      #(rnm::delay(shift_hold));
      $display("vctrl_end_v = %.5f", u_pll.vctrl);
      $display("vctrl_min_locked_v = %.5f", u_pll.u_lpf.locked_min);
      $display("vctrl_max_locked_v = %.5f", u_pll.u_lpf.locked_max);
      $display("left_window = %0d", (u_pll.u_lpf.locked_min < u_pll.u_lpf.window_low ||
                                     u_pll.u_lpf.locked_max > u_pll.u_lpf.window_high) ? 1 : 0);
    end

    $display("m = %0d", m);
    $display("band = %0d", band);
    $display("pump_code = %0d", icp);
    $display("closings = %0d", closings);
    $display("search_start_s = %.6e", search_start);
    $display("loop_closed_s = %.6e", closed);
    $display("locked_s = %.6e", lock_at);
    $display("floor_release_s = %.6e", floor_release);
    $display("settled_10ps_s = %.6e", settled_at);
    $display("phase_error_at_lock_s = %.6e", error_at_lock);
    $display("vctrl_v = %.5f", u_pll.vctrl);
    $display("search_vc_low_v = %.5f", search_vc_low);
    $display("search_vc_high_v = %.5f", search_vc_high);
    $display("lock_held = %0d", (lock_lost || fail_seen) ? 0 : 1);
    $display("lock_time_s = %.6e", lock_at - released);
    $finish;
  end

endmodule
