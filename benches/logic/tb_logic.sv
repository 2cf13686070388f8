`timescale 1ps/1fs
module tb_logic;

  localparam real REF_PERIOD = 4000.0;
  localparam int LOCK_LIMIT = 750;
  localparam int STABLE = 100;

  // register map
  localparam logic [5:0] ADDR_M = 6'h00;
  localparam logic [5:0] ADDR_STATUS = 6'h01;
  localparam logic [5:0] ADDR_ERRORS = 6'h02;
  localparam logic [5:0] ADDR_MON_CTRL = 6'h03;
  localparam logic [5:0] ADDR_MON_START = 6'h04;
  localparam logic [5:0] ADDR_MON_STATUS = 6'h05;
  localparam logic [5:0] ADDR_CAL_UPPER_LO = 6'h06;
  localparam logic [5:0] ADDR_CAL_UPPER_HI = 6'h07;
  localparam logic [5:0] ADDR_CAL_LOWER_LO = 6'h08;
  localparam logic [5:0] ADDR_CAL_LOWER_HI = 6'h09;
  localparam logic [5:0] ADDR_CAL_CODE = 6'h0A;
  localparam logic [5:0] ADDR_PUMP = 6'h10;
  localparam logic [5:0] ADDR_HIST = 6'h20;

  // monitor control bits
  localparam logic [15:0] RUN = 16'h0001;
  localparam logic [15:0] EXTERNAL = 16'h0002;
  localparam logic [15:0] CLEAR = 16'h0008;
  localparam logic [15:0] CALIBRATE = 16'h0010;

  // step calibration
  localparam int CAL_SAMPLES = 65535;
  localparam int CAL_RECORDED = 64;

  // clocks
  logic ref_clk = 1'b0;
  logic ref_run = 1'b1;
  logic ext_clk = 1'b0;
  logic ext_run = 1'b0;
  real ext_period = 250.0;
  real ext_jitter = 0.0;
  integer seed = 5;

  always #(REF_PERIOD / 2) ref_clk = ref_run ? !ref_clk : 1'b0;

  always begin
    if (!ext_run) @(posedge ext_run);
    #(ext_period / 2 + ext_jitter * ($itor($random(seed) % 1001) / 1000.0));
    ext_clk = !ext_clk;
  end

  // design and models
  logic rst_n = 1'b1;
  logic reg_we = 1'b0;
  logic [5:0] reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  wire [15:0] reg_rdata;
  wire [3:0] band, icp, m;
  wire preset, floor_settle, arm, clear, sel_ext, locked, fail;
  wire [5:0] coarse_code;
  wire [2:0] mon_dither;
  wire pll_fb, clk_out;
  wire [15:0] monitor_hit;

  // cases that do not exercise the loop idle the model: its reference stops and its oscillator is pinned low
  logic model_run = 1'b1;
  wire model_ref = ref_clk && model_run;
  wire model_preset = preset || !model_run;

  logic bench_fb = 1'b0;
  logic use_bench_fb = 1'b0;
  integer swallow = 0;

  logic [15:0] bench_hit = '0;
  logic use_bench_hit = 1'b0;

  wire fb = use_bench_fb ? bench_fb : pll_fb;
  wire [15:0] hit = use_bench_hit ? bench_hit : monitor_hit;

  pll_model pll (
    .ref_clk(model_ref),
    .band(band),
    .icp(icp),
    .m(m),
    .preset(model_preset),
    .floor_settle(floor_settle),
    .locked(locked),
    .fb(pll_fb),
    .clk_out(clk_out)
  );

  monitor_model monitor (
    .ref_clk(ref_clk),
    .clk(clk_out),
    .ext_clk(ext_clk),
    .sel_ext(sel_ext),
    .arm(arm),
    .clear(clear),
    .coarse_code(coarse_code),
    .dither(mon_dither),
    .hit(monitor_hit)
  );

  skovel_ctrl dut (
    .ref_clk(ref_clk),
    .rst_n(rst_n),
    .fb(fb),
    .band(band),
    .icp(icp),
    .m(m),
    .preset(preset),
    .floor_settle(floor_settle),
    .hit(hit),
    .coarse_code(coarse_code),
    .mon_dither(mon_dither),
    .arm(arm),
    .clear(clear),
    .sel_ext(sel_ext),
    .reg_we(reg_we),
    .reg_addr(reg_addr),
    .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata),
    .locked(locked),
    .fail(fail)
  );

  // feedback from the bench: edges on an ideal grid of fb_period, started on the reference edges, each moved by
  // up to +-fb_jitter; a change of fb_period keeps the phase
  real fb_period = REF_PERIOD;
  real fb_jitter = 3.0;
  real fb_ideal = REF_PERIOD / 2;

  always begin
    real offset;
    if (!use_bench_fb) @(posedge use_bench_fb);
    offset = fb_jitter * $itor($random(seed) % 1001) / 1000.0;
    fb_ideal = fb_ideal + fb_period;
    #(fb_ideal + offset - $realtime);
    if (swallow > 0) swallow = swallow - 1;
    else begin
      bench_fb = 1'b1;
      #(fb_period / 2);
      bench_fb = 1'b0;
    end
  end

  // lock history
  integer cycle = 0;
  integer locked_since = -1;
  integer longest_locked = 0;
  integer lock_events = 0;
  integer loss_events = 0;
  integer first_lock_cycle = -1;

  always @(posedge ref_clk) begin
    cycle = cycle + 1;
    if (locked && locked_since < 0) begin
      locked_since = cycle;
      lock_events = lock_events + 1;
      if (first_lock_cycle < 0) first_lock_cycle = cycle;
    end
    if (!locked && locked_since >= 0) begin
      if (cycle - locked_since > longest_locked) longest_locked = cycle - locked_since;
      locked_since = -1;
      loss_events = loss_events + 1;
    end
  end

  function automatic integer held_now();
    return locked_since >= 0 ? cycle - locked_since : 0;
  endfunction

  // edges of fb against the reference, counted by the bench itself and compared at the falling edge, where a
  // count that differs by n means a phase slip of n - 1/2 to n + 1/2 cycles
  integer true_ref = 0;
  integer true_fb = 0;
  logic true_count = 1'b0;

  always @(posedge ref_clk) if (true_count) true_ref = true_ref + 1;
  always @(posedge fb) if (true_count) true_fb = true_fb + 1;

  // samples of the climb as the design receives them: at a rising edge the retimed hit belongs to the cycle
  // two edges back
  logic [5:0] code_last;
  logic climb_last;
  logic seen_one = 1'b0;
  integer expected_freeze = -1;
  integer first_climb_code = -1;

  always @(posedge ref_clk) begin
    if (arm && dut.monitor.state == 2'd1 && first_climb_code < 0) first_climb_code = coarse_code;
    if (!climb_last) seen_one = 1'b0;
    else if (hit[0]) seen_one = 1'b1;
    else if (seen_one && expected_freeze < 0) expected_freeze = code_last;
    code_last <= coarse_code;
    climb_last <= arm && dut.monitor.state == 2'd1;
  end

  // hits of the calibration cases follow the code: the code of a cycle is known at the next rising edge, and its
  // sample is retimed at the falling edge after that
  logic use_code_hit = 1'b0;
  integer code_ones [0:63];

  function automatic logic [15:0] thermometer(input integer ones);
    return 16'((17'd1 << ones) - 17'd1);
  endfunction

  always @(negedge ref_clk) if (use_code_hit) bench_hit = thermometer(code_ones[code_last]);

  // codes and dither settings of a calibration as driven, from the cycle of its start edge on, and the cycles
  // outside every calibration whose dither is not 0
  logic cal_recording = 1'b0;
  integer cal_cycles = 0;
  integer cal_codes [0:CAL_RECORDED];
  integer cal_dithers [0:CAL_RECORDED];
  integer cal_end_cycle = -1;
  integer dither_outside = 0;

  always @(posedge ref_clk) begin
    if (cal_recording && dut.monitor.cal_busy) begin
      if (cal_cycles <= CAL_RECORDED) begin
        cal_codes[cal_cycles] = coarse_code;
        cal_dithers[cal_cycles] = mon_dither;
      end
      cal_cycles = cal_cycles + 1;
    end
    if (dut.reset_n && !dut.monitor.cal_busy && mon_dither !== 3'd0) dither_outside = dither_outside + 1;
    if (cal_recording && !dut.monitor.cal_busy && cal_cycles > 0 && cal_end_cycle < 0) cal_end_cycle = cycle;
  end

  // searches started by the sequencer
  integer search_starts = 0;

  always @(posedge ref_clk) if (dut.search_start) search_starts = search_starts + 1;

  // floor_settle against the entries to PRESET, sampled in mid-cycle: high in the 40 cycles from an entry, low in
  // the next 10 and in every other state, and search_start in the cycle after those 10. An entry is the first
  // cycle after reset, after a restart pulse, or in PRESET after another state.
  localparam int FLOOR_CYCLES = 40;
  localparam int PRESET_CYCLES = 50;
  localparam int ENTRY_RESET = 0;
  localparam int ENTRY_RESTART = 1;
  localparam int ENTRY_RESTART_IN_PRESET = 2;
  localparam int ENTRY_RESTART_FROM_FAILED = 3;
  localparam int ENTRY_LOSS = 4;
  localparam int ENTRY_RETRY = 5;
  localparam int ENTRY_KINDS = 6;

  logic check_floor = 1'b0;
  integer floor_errors = 0;
  string floor_first_error = "";
  integer since_entry = -1;
  integer entries [0:ENTRY_KINDS - 1];
  logic last_reset_n = 1'b0;
  logic last_restart = 1'b0;
  logic [2:0] last_state = 3'd0;

  task automatic floor_error(input string text);
    if (floor_errors == 0) floor_first_error = $sformatf("%s at cycle %0d", text, cycle);
    floor_errors = floor_errors + 1;
  endtask

  always @(negedge ref_clk) if (check_floor) begin
    logic expected;
    if (!rst_n || !dut.reset_n) begin
      if (floor_settle !== 1'b1) floor_error($sformatf("floor_settle %b in reset", floor_settle));
      since_entry = -1;
    end else begin
      if (!last_reset_n) begin
        since_entry = 0;
        entries[ENTRY_RESET] = entries[ENTRY_RESET] + 1;
      end else if (last_restart) begin
        since_entry = 0;
        if (last_state == 3'd0) entries[ENTRY_RESTART_IN_PRESET] = entries[ENTRY_RESTART_IN_PRESET] + 1;
        else if (last_state == 3'd4) entries[ENTRY_RESTART_FROM_FAILED] = entries[ENTRY_RESTART_FROM_FAILED] + 1;
        else entries[ENTRY_RESTART] = entries[ENTRY_RESTART] + 1;
      end else if (dut.sequencer_state == 3'd0 && last_state != 3'd0) begin
        since_entry = 0;
        if (last_state == 3'd3) entries[ENTRY_LOSS] = entries[ENTRY_LOSS] + 1;
        else entries[ENTRY_RETRY] = entries[ENTRY_RETRY] + 1;
      end else if (since_entry >= 0) since_entry = since_entry + 1;

      expected = since_entry >= 0 && since_entry < FLOOR_CYCLES;
      if (floor_settle !== expected)
        floor_error($sformatf("floor_settle %b in cycle %0d after entry %0d", floor_settle, since_entry,
                              entries[ENTRY_RESET] + entries[ENTRY_RESTART] + entries[ENTRY_RESTART_IN_PRESET]
                              + entries[ENTRY_RESTART_FROM_FAILED] + entries[ENTRY_LOSS] + entries[ENTRY_RETRY]));
      expected = since_entry == PRESET_CYCLES;
      if (dut.search_start !== expected)
        floor_error($sformatf("search_start %b in cycle %0d after an entry", dut.search_start, since_entry));
      if (dut.sequencer_state == 3'd0 && since_entry < 0) floor_error("PRESET without an entry");
    end
    last_reset_n = rst_n && dut.reset_n;
    last_restart = dut.restart;
    last_state = dut.sequencer_state;
  end

  // write points of the search walk: the settle wait and the count window of bits 3 to 0 and of the final
  // count of b or b + 1, then the wait for lock
  localparam int WRITE_POINTS = 11;
  localparam int LOCK_WAIT_POINT = WRITE_POINTS - 1;
  localparam int WALK_HOLD = 50;

  function automatic string point_name(input integer point);
    string step;
    if (point == LOCK_WAIT_POINT) return "wait for lock";
    if (point < 8) step = $sformatf("bit %0d ", 3 - point / 2);
    else step = "final ";
    if (point % 2 == 0) return {step, "settle"};
    return {step, "count"};
  endfunction

  function automatic logic at_point(input integer point);
    logic phase, step;
    if (point == LOCK_WAIT_POINT) return dut.sequencer_state == 3'd2;
    phase = dut.search.state == (point % 2 == 0 ? 3'd1 : 3'd2);
    step = point < 8 ? !dut.search.final_step && dut.search.bit_index == 2'(3 - point / 2) : dut.search.final_step;
    return phase && step;
  endfunction

  // parameters of the model
  real volts [0:15];
  real table_hz [0:15][0:15];
  integer points;
  real vctrl_low, vctrl_high, preset_v, coarse_unit, coarse_offset;

  function automatic real band_hz(input integer b, input real v);
    integer k;
    real x;
    x = v < volts[0] ? volts[0] : (v > volts[points - 1] ? volts[points - 1] : v);
    k = 0;
    while (k < points - 2 && x > volts[k + 1]) k = k + 1;
    return table_hz[b][k] + (table_hz[b][k + 1] - table_hz[b][k]) * (x - volts[k]) / (volts[k + 1] - volts[k]);
  endfunction

  function automatic real target_hz(input integer divide);
    return 2.0 * divide * 1.0e12 / REF_PERIOD;
  endfunction

  // register access, driven away from the sampling edge
  task automatic write_reg(input logic [5:0] addr, input logic [15:0] data);
    @(negedge ref_clk);
    reg_we = 1'b1;
    reg_addr = addr;
    reg_wdata = data;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  task automatic read_reg(input logic [5:0] addr, output logic [15:0] data);
    @(negedge ref_clk);
    reg_addr = addr;
    #1;
    data = reg_rdata;
  endtask

  task automatic cycles(input integer count);
    repeat (count) @(posedge ref_clk);
  endtask

  task automatic reset_dut();
    rst_n = 1'b0;
    cycles(4);
    @(negedge ref_clk);
    rst_n = 1'b1;
    cycle = 0;
    locked_since = -1;
    longest_locked = 0;
    lock_events = 0;
    loss_events = 0;
    first_lock_cycle = -1;
  endtask

  task automatic wait_for(input integer limit, input logic want_locked, output logic reached);
    integer waited;
    waited = 0;
    reached = 1'b0;
    while (waited < limit && !reached) begin
      @(posedge ref_clk);
      waited = waited + 1;
      reached = want_locked ? locked : fail;
    end
  endtask

  task automatic wait_loss(input integer limit, output integer waited);
    waited = 0;
    while (waited < limit && locked) begin
      @(posedge ref_clk);
      waited = waited + 1;
    end
    if (locked) waited = -1;
  endtask

  task automatic wait_monitor(input logic [1:0] want, input integer limit, output logic reached);
    logic [15:0] value;
    integer waited;
    waited = 0;
    reached = 1'b0;
    while (waited < limit && !reached) begin
      read_reg(ADDR_MON_STATUS, value);
      reached = value[1:0] == want;
      waited = waited + 1;
    end
  endtask

  // results
  string case_name;

  task automatic finish_case(input logic passed, input string reason);
    $display("CASE %s %s %s", case_name, passed ? "PASS" : "FAIL", reason);
    $finish;
  endtask

  task automatic idle_model();
    model_run = 1'b0;
    pll.pin_hz = 100.0e6;
    use_bench_fb = 1'b1;
  endtask

  task automatic cold_lock(output logic ok);
    logic reached;
    reset_dut();
    wait_for(LOCK_LIMIT, 1'b1, reached);
    ok = reached && !fail;
  endtask

  task automatic check_window(output logic in_window, output string text);
    in_window = pll.vctrl >= vctrl_low && pll.vctrl <= vctrl_high;
    text = $sformatf("band %0d, vctrl %.3f V in [%.3f, %.3f]", band, pll.vctrl, vctrl_low, vctrl_high);
  endtask

  // cases
  task automatic r1_target(input real scale, input integer low_band, input integer high_band);
    logic ok, in_window;
    string text;
    pll.freq_scale = scale;
    cold_lock(ok);
    if (!ok) finish_case(1'b0, $sformatf("no lock within %0d cycles (fail %0b, band %0d)", LOCK_LIMIT, fail, band));
    cycles(150);
    check_window(in_window, text);
    if (!locked) finish_case(1'b0, "lock not held");
    if (band < low_band || band > high_band)
      finish_case(1'b0, $sformatf("band %0d outside %0d to %0d", band, low_band, high_band));
    if (!in_window) finish_case(1'b0, {"vctrl outside the window: ", text});
    finish_case(1'b1, $sformatf("locked in %0d cycles, %s", first_lock_cycle, text));
  endtask

  task automatic r1_beyond();
    logic reached;
    pll.freq_scale = target_hz(8) / (1.01 * band_hz(15, vctrl_high));
    reset_dut();
    wait_for(3000, 1'b0, reached);
    if (!reached) finish_case(1'b0, "no FAIL within 3000 cycles");
    if (lock_events != 0) finish_case(1'b0, $sformatf("LOCKED asserted %0d times", lock_events));
    finish_case(1'b1, $sformatf("FAIL after %0d cycles, band %0d, never locked", cycle, band));
  endtask

  task automatic r2_clamp(input real error);
    logic reached;
    // a pinned oscillator gives a fixed fb whatever the loop does, so the bench generates it
    idle_model();
    fb_period = REF_PERIOD / (1.0 - error);
    reset_dut();
    wait_for(4000, 1'b0, reached);
    if (locked_since >= 0 && held_now() > longest_locked) longest_locked = held_now();
    if (!reached) finish_case(1'b0, $sformatf("no FAIL within 4000 cycles, LOCKED %0d times", lock_events));
    // a 96-cycle count cannot see 0.5 %, so a lock may be declared and must then fall before it counts as held
    if (longest_locked >= 500)
      finish_case(1'b0, $sformatf("LOCKED held for %0d cycles", longest_locked));
    if (error > 0.01 && lock_events != 0) finish_case(1'b0, $sformatf("LOCKED asserted %0d times", lock_events));
    finish_case(1'b1, $sformatf("FAIL after %0d cycles, LOCKED %0d times, longest %0d cycles", cycle, lock_events,
                                longest_locked));
  endtask

  task automatic r2_drift();
    logic ok;
    real start_time, elapsed;
    integer one_slip, two_slips, flagged, slip;
    cold_lock(ok);
    if (!ok) finish_case(1'b0, "no lock before the drift");
    cycles(STABLE);
    @(negedge ref_clk);
    pll.pin_hz = target_hz(8);
    start_time = $realtime;
    true_ref = 0;
    true_fb = 0;
    true_count = 1'b1;
    one_slip = -1;
    two_slips = -1;
    flagged = -1;
    for (int k = 1; k <= 2000 && flagged < 0; k++) begin
      @(negedge ref_clk);
      elapsed = ($realtime - start_time) * 1.0e-6;
      pll.pin_hz = target_hz(8) * (1.0 - 0.01 * elapsed);
      slip = true_ref - true_fb;
      if (slip < 0) slip = -slip;
      if (slip >= 1 && one_slip < 0) one_slip = k;
      if (slip >= 2 && two_slips < 0) two_slips = k;
      if (!locked) flagged = k;
    end
    if (flagged < 0) finish_case(1'b0, "drift of 1 %/us never flagged");
    if (one_slip < 0 || flagged < one_slip)
      finish_case(1'b0, $sformatf("flagged at cycle %0d before any slip", flagged));
    if (two_slips >= 0 && flagged > two_slips + 64)
      finish_case(1'b0, $sformatf("flagged at cycle %0d, %0d after the second slip", flagged, flagged - two_slips));
    finish_case(1'b1, $sformatf("slips at cycles %0d and %0d, flagged at %0d", one_slip, two_slips, flagged));
  endtask

  task automatic r3_sync(input integer span);
    logic ok;
    integer waited;
    idle_model();
    cold_lock(ok);
    if (!ok) finish_case(1'b0, "no lock on the bench feedback");
    loss_events = 0;
    cycles(span);
    if (loss_events != 0 || !locked)
      finish_case(1'b0, $sformatf("%0d losses of lock in %0d cycles", loss_events, span));
    swallow = 2;
    wait_loss(64, waited);
    if (waited < 0) finish_case(1'b0, $sformatf("two missing fb edges not flagged after %0d quiet cycles", span));
    finish_case(1'b1, $sformatf({"no loss in %0d cycles, %0d random resolutions, ",
                                 "two missing edges flagged after %0d cycles"},
                                span, dut.detector.first_stage.random_resolutions, waited));
  endtask

  task automatic c3_slow(input real error);
    logic ok;
    integer waited, limit;
    idle_model();
    cold_lock(ok);
    if (!ok) finish_case(1'b0, "no lock");
    cycles(STABLE);
    fb_period = REF_PERIOD / (1.0 - error);
    limit = $rtoi(2.0 / error) + 64;
    wait_loss(limit, waited);
    if (waited < 0) finish_case(1'b0, $sformatf("no loss of lock within %0d cycles", limit));
    finish_case(1'b1, $sformatf("loss reported after %0d cycles (limit %0d)", waited, limit));
  endtask

  task automatic c4_m_step(input integer divide);
    logic ok, reached, in_window;
    logic [15:0] value;
    string text;
    cold_lock(ok);
    if (!ok) finish_case(1'b0, "no lock at M = 8");
    write_reg(ADDR_MON_CTRL, RUN);
    wait_monitor(2'd3, 300, reached);
    if (!reached) finish_case(1'b0, "monitor did not reach VDL before the write");
    write_reg(ADDR_M, 16'(divide));
    cycles(2);
    if (locked) finish_case(1'b0, "LOCKED still set after the write of M");
    if (!preset) finish_case(1'b0, "no new search after the write of M");
    if (arm || !clear) finish_case(1'b0, "monitor still armed after the write of M");
    if (m != 4'(divide)) finish_case(1'b0, $sformatf("m reads %0d", m));
    read_reg(ADDR_MON_STATUS, value);
    if (value[1:0] != 2'd0) finish_case(1'b0, "monitor not IDLE after the write of M");
    wait_for(LOCK_LIMIT, 1'b1, reached);
    if (!reached) finish_case(1'b0, $sformatf("no new lock at M = %0d", divide));
    cycles(150);
    check_window(in_window, text);
    if (!in_window || !locked) finish_case(1'b0, {"after the new search: ", text});
    finish_case(1'b1, $sformatf("M = %0d relocked, %s", divide, text));
  endtask

  // waits in mid-cycle for the point, moves into the count window or the wait for lock, and writes M; the write
  // has landed when restart is high while the point still holds
  task automatic write_at_point(input integer point, input integer divide, output logic landed);
    integer waited;
    waited = 0;
    @(negedge ref_clk);
    while (!at_point(point) && waited < 1000) begin
      @(negedge ref_clk);
      waited = waited + 1;
    end
    landed = 1'b0;
    if (at_point(point)) begin
      if (point % 2 == 1) cycles(28);
      else if (point == LOCK_WAIT_POINT) cycles(20);
      write_reg(ADDR_M, 16'(divide));
      landed = dut.restart && at_point(point);
    end
  endtask

  // locked at M = divide from a search from idle, then for each point a write of old_divide and, at the point of
  // that search, a write of divide back; each must lock on the reference band with one search and no retry
  task automatic m_write_walk(input integer divide, input integer old_divide);
    logic reached, landed, in_window;
    string text, misses;
    integer reference, first_start, searches, missed;
    real low_v, high_v;

    reset_dut();
    cycles(4);
    write_reg(ADDR_M, 16'(divide));
    wait_for(LOCK_LIMIT, 1'b1, reached);
    if (!reached || fail) finish_case(1'b0, $sformatf("no lock at M = %0d from idle", divide));
    cycles(WALK_HOLD);
    check_window(in_window, text);
    if (!in_window || !locked) finish_case(1'b0, {"from idle: ", text});
    reference = band;
    low_v = pll.vctrl;
    high_v = pll.vctrl;

    misses = "";
    missed = 0;
    for (int point = 0; point < WRITE_POINTS; point++) begin
      write_reg(ADDR_M, 16'(old_divide));
      write_at_point(point, divide, landed);
      if (!landed) begin
        misses = {misses, $sformatf("; %s not reached at M = %0d", point_name(point), old_divide)};
        missed = missed + 1;
        continue;
      end
      first_start = search_starts;
      wait_for(LOCK_LIMIT, 1'b1, reached);
      if (reached) cycles(WALK_HOLD);
      searches = search_starts - first_start;
      check_window(in_window, text);
      if (!reached || !locked || fail || band != reference || !in_window || searches != 1 || dut.control.retry_used)
      begin
        misses = {misses, $sformatf("; %s: %s, locked %0b, fail %0b, %0d searches, retry used %0b",
                                    point_name(point), text, locked, fail, searches, dut.control.retry_used)};
        missed = missed + 1;
      end else begin
        if (pll.vctrl < low_v) low_v = pll.vctrl;
        if (pll.vctrl > high_v) high_v = pll.vctrl;
      end
    end
    if (missed != 0)
      finish_case(1'b0, $sformatf("M = %0d to %0d, %0d of %0d write points missed band %0d%s", old_divide, divide,
                                  missed, WRITE_POINTS, reference, misses));
    finish_case(1'b1, $sformatf({"M = %0d to %0d at %0d write points, each locked on band %0d as from idle with ",
                                 "one search, vctrl %.3f to %.3f V"}, old_divide, divide, WRITE_POINTS, reference,
                                low_v, high_v));
  endtask

  // every kind of entry to PRESET on the bench feedback, checked cycle by cycle
  task automatic floor_settle_entries();
    logic reached;
    integer waited;
    idle_model();
    for (int kind = 0; kind < ENTRY_KINDS; kind++) entries[kind] = 0;
    check_floor = 1'b1;
    reset_dut();
    wait_for(LOCK_LIMIT, 1'b1, reached);
    if (!reached) finish_case(1'b0, "no lock after reset");

    // a loss past the 500-cycle hold is not a failure
    cycles(520);
    swallow = 3;
    wait_loss(64, waited);
    if (waited < 0) finish_case(1'b0, "three missing fb edges without loss of lock");
    wait_for(LOCK_LIMIT, 1'b1, reached);
    if (!reached) finish_case(1'b0, "no lock after the loss");

    // a restart from LOCKED, and one in PRESET after floor_settle has fallen
    write_reg(ADDR_M, 16'd9);
    waited = 0;
    while ((floor_settle || dut.sequencer_state != 3'd0) && waited < 100) begin
      @(negedge ref_clk);
      waited = waited + 1;
    end
    if (floor_settle) finish_case(1'b0, "floor_settle still high 100 cycles after a restart");
    cycles(3);
    write_reg(ADDR_M, 16'd8);
    wait_for(LOCK_LIMIT, 1'b1, reached);
    if (!reached) finish_case(1'b0, "no lock after the restarts");

    // fb 1.5 % slow: a loss, a failed search, the retry and FAILED
    cycles(520);
    fb_period = REF_PERIOD / (1.0 - 0.015);
    wait_for(4000, 1'b0, reached);
    if (!reached) finish_case(1'b0, "no FAIL with fb 1.5 % slow");
    cycles(20);

    // a restart from FAILED
    fb_period = REF_PERIOD;
    write_reg(ADDR_M, 16'd8);
    wait_for(LOCK_LIMIT, 1'b1, reached);
    if (!reached) finish_case(1'b0, "no lock after the restart from FAILED");
    cycles(20);
    check_floor = 1'b0;

    if (floor_errors != 0) finish_case(1'b0, $sformatf("%0d errors, first: %s", floor_errors, floor_first_error));
    for (int kind = 0; kind < ENTRY_KINDS; kind++)
      if (entries[kind] == 0) finish_case(1'b0, $sformatf("no entry of kind %0d", kind));
    finish_case(1'b1, $sformatf({"40 cycles high and 10 low before search_start at every entry: reset %0d, ",
                                 "restart %0d, restart in PRESET %0d, restart from FAILED %0d, loss of lock %0d, ",
                                 "retry %0d"}, entries[ENTRY_RESET], entries[ENTRY_RESTART],
                                entries[ENTRY_RESTART_IN_PRESET], entries[ENTRY_RESTART_FROM_FAILED],
                                entries[ENTRY_LOSS], entries[ENTRY_RETRY]));
  endtask

  task automatic c6_saturation();
    logic ok, reached, full;
    logic [15:0] value, status;
    integer first [0:16];
    integer total, full_bins, waited;
    idle_model();
    cold_lock(ok);
    if (!ok) finish_case(1'b0, "no lock");
    ext_period = 250.0;
    ext_jitter = 0.4;
    ext_run = 1'b1;
    write_reg(ADDR_MON_CTRL, RUN | EXTERNAL);
    wait_monitor(2'd3, 300, reached);
    if (!reached) finish_case(1'b0, "monitor did not reach VDL");
    full = 1'b0;
    waited = 0;
    while (!full && waited < 9000) begin
      cycles(100);
      waited = waited + 100;
      read_reg(ADDR_MON_STATUS, status);
      full = status[2];
    end
    if (!full) finish_case(1'b0, "done flag not set after 9000 cycles of VDL");
    if (!locked) finish_case(1'b0, "lock lost during the run");
    total = 0;
    full_bins = 0;
    for (int b = 0; b <= 16; b++) begin
      read_reg(ADDR_HIST + 6'(b), value);
      first[b] = value;
      total = total + value;
      if (value == 16'd4095) full_bins = full_bins + 1;
      if (value > 16'd4095) finish_case(1'b0, $sformatf("bin %0d reads %0d", b, value));
    end
    if (full_bins != 1) finish_case(1'b0, $sformatf("%0d bins at 4095", full_bins));
    cycles(200);
    for (int b = 0; b <= 16; b++) begin
      read_reg(ADDR_HIST + 6'(b), value);
      if (value != 16'(first[b]))
        finish_case(1'b0, $sformatf("bin %0d moved from %0d to %0d after done", b, first[b], value));
    end
    write_reg(ADDR_MON_CTRL, RUN | EXTERNAL | CLEAR);
    read_reg(ADDR_MON_STATUS, status);
    if (status[2]) finish_case(1'b0, "done flag not cleared");
    // counting resumes at once, so the bins hold at most the samples of the read-out cycles
    value = 0;
    for (int b = 0; b <= 16; b++) begin
      read_reg(ADDR_HIST + 6'(b), status);
      value = value + status;
    end
    if (value > 16'd20) finish_case(1'b0, $sformatf("%0d samples 18 cycles after clear", value));
    if (value == 16'd0) finish_case(1'b0, "no counting after clear");
    finish_case(1'b1, $sformatf("one bin at 4095 of %0d samples, held for 200 cycles, cleared and counting again",
                                total));
  endtask

  task automatic r6_code_zero();
    logic ok;
    logic [15:0] value;
    idle_model();
    cold_lock(ok);
    if (!ok) finish_case(1'b0, "no lock");
    use_bench_hit = 1'b1;
    bench_hit = '0;
    write_reg(ADDR_MON_CTRL, RUN);
    cycles(12);
    read_reg(ADDR_ERRORS, value);
    if (!value[3]) finish_case(1'b0, "no error for hit[0] = 0 at code 0");
    read_reg(ADDR_MON_STATUS, value);
    if (value[1:0] != 2'd0) finish_case(1'b0, $sformatf("monitor in state %0d, not IDLE", value[1:0]));
    if (arm) finish_case(1'b0, "monitor still armed");
    finish_case(1'b1, "error flagged, monitor back in IDLE without a freeze");
  endtask

  task automatic r6_arm_during_search();
    logic reached;
    logic [15:0] value;
    integer armed;
    idle_model();
    reset_dut();
    cycles(80);
    if (!preset || locked) finish_case(1'b0, "not in band search at cycle 80");
    write_reg(ADDR_MON_CTRL, RUN);
    armed = 0;
    reached = 1'b0;
    for (int k = 0; k < LOCK_LIMIT && !reached; k++) begin
      @(posedge ref_clk);
      if (arm) armed = armed + 1;
      reached = locked;
    end
    read_reg(ADDR_ERRORS, value);
    if (!value[2]) finish_case(1'b0, "no error for arming during band search");
    if (armed != 0) finish_case(1'b0, $sformatf("armed for %0d cycles before lock", armed));
    if (!reached) finish_case(1'b0, "no lock after the refused request");
    cycles(20);
    if (arm) finish_case(1'b0, "refused request armed the monitor after lock");
    finish_case(1'b1, "request refused with the error flag, monitor stayed IDLE through the search");
  endtask

  task automatic r6_search_in_vdl();
    logic ok, reached;
    logic [15:0] value;
    integer waited, total, armed;
    idle_model();
    ext_run = 1'b1;
    cold_lock(ok);
    if (!ok) finish_case(1'b0, "no lock");
    write_reg(ADDR_MON_CTRL, RUN | EXTERNAL);
    wait_monitor(2'd3, 300, reached);
    if (!reached) finish_case(1'b0, "monitor did not reach VDL");
    cycles(40);
    swallow = 3;
    wait_loss(64, waited);
    if (waited < 0) finish_case(1'b0, "three missing fb edges without loss of lock");
    cycles(1);
    read_reg(ADDR_MON_STATUS, value);
    if (value[1:0] != 2'd0) finish_case(1'b0, "monitor not IDLE after loss of lock");
    total = 0;
    for (int b = 0; b <= 16; b++) begin
      read_reg(ADDR_HIST + 6'(b), value);
      total = total + value;
    end
    if (total != 0) finish_case(1'b0, $sformatf("histogram holds %0d samples after loss of lock", total));
    armed = 0;
    reached = 1'b0;
    for (int k = 0; k < LOCK_LIMIT && !reached; k++) begin
      @(posedge ref_clk);
      if (arm || !clear) armed = armed + 1;
      reached = locked;
    end
    if (armed != 0) finish_case(1'b0, $sformatf("gate armed or released for %0d cycles during the search", armed));
    finish_case(1'b1, $sformatf("loss after %0d cycles dropped the monitor to IDLE and cleared it", waited));
  endtask

  task automatic m_refused();
    logic ok;
    logic [15:0] value, entry;
    integer divide;
    idle_model();
    cold_lock(ok);
    if (!ok) finish_case(1'b0, "no lock");
    for (int i = 0; i < 2; i++) begin
      divide = i == 0 ? 5 : 11;
      write_reg(ADDR_M, 16'(divide));
      cycles(2);
      read_reg(ADDR_M, value);
      if (value != 16'd8 || m != 4'd8) finish_case(1'b0, $sformatf("M = %0d accepted", divide));
      if (!locked || preset) finish_case(1'b0, $sformatf("M = %0d restarted the search", divide));
      read_reg(ADDR_STATUS, value);
      if (value[0] != 1'b1 || value[14:12] != 3'd3)
        finish_case(1'b0, $sformatf("STATUS reads %h after M = %0d", value, divide));
      read_reg(ADDR_ERRORS, value);
      if (!value[0]) finish_case(1'b0, $sformatf("no error flag for M = %0d", divide));
      write_reg(ADDR_ERRORS, 16'h0001);
      read_reg(ADDR_ERRORS, value);
      if (value[0]) finish_case(1'b0, "error flag not cleared by writing 1");
    end
    read_reg(ADDR_PUMP + 6'd3, value);
    write_reg(ADDR_PUMP + 6'd3, 16'd0);
    read_reg(ADDR_PUMP + 6'd3, entry);
    if (entry != value) finish_case(1'b0, "pump code 0 accepted");
    read_reg(ADDR_ERRORS, value);
    if (!value[1]) finish_case(1'b0, "no error flag for pump code 0");
    finish_case(1'b1, "M = 5 and M = 11 refused with the error flag, M and lock unchanged, pump code 0 refused");
  endtask

  task automatic ref_stop();
    logic ok, reached;
    integer waited, restarted;
    cold_lock(ok);
    if (!ok) finish_case(1'b0, "no lock");
    cycles(STABLE);
    ref_run = 1'b0;
    #(1.0e6);
    ref_run = 1'b1;
    wait_loss(64, waited);
    if (waited < 0) finish_case(1'b0, "no loss of lock within 64 cycles of the restart");
    restarted = cycle;
    wait_for(1000, 1'b1, reached);
    if (!reached || fail) finish_case(1'b0, $sformatf("no new lock within 1000 cycles (fail %0b)", fail));
    finish_case(1'b1, $sformatf("loss after %0d cycles, locked again %0d cycles after the restart", waited,
                                cycle - restarted));
  endtask

  task automatic monitor_dll();
    logic ok, reached;
    logic [15:0] value;
    integer frozen, total;
    real period, low, high, mean;
    cold_lock(ok);
    if (!ok) finish_case(1'b0, "no lock");
    write_reg(ADDR_MON_START, 16'd20);
    write_reg(ADDR_MON_CTRL, RUN);
    wait_monitor(2'd3, 300, reached);
    if (!reached) finish_case(1'b0, "monitor did not reach VDL");
    if (first_climb_code != 20) finish_case(1'b0, $sformatf("climb started at code %0d, not at MON_START = 20",
                                                             first_climb_code));
    read_reg(ADDR_MON_STATUS, value);
    frozen = value[14:9];
    if (frozen != expected_freeze)
      finish_case(1'b0, $sformatf("froze at code %0d, the first 1 to 0 change of hit[0] came at code %0d", frozen,
                                  expected_freeze));
    period = 1.0e12 / target_hz(8);
    low = coarse_offset + (frozen - 1) * coarse_unit;
    high = coarse_offset + frozen * coarse_unit;
    cycles(200);
    total = 0;
    mean = 0.0;
    for (int b = 0; b <= 16; b++) begin
      read_reg(ADDR_HIST + 6'(b), value);
      total = total + value;
      mean = mean + b * value;
    end
    if (total < 150) finish_case(1'b0, $sformatf("%0d samples in 200 cycles", total));
    mean = mean / total;
    if (mean < 4.0 || mean > 12.0) finish_case(1'b0, $sformatf("histogram mean at bin %.2f, off centre", mean));
    finish_case(1'b1, $sformatf({"climbed from 20, froze at code %0d (%.2f to %.2f ps for %.2f ps), ",
                                 "%0d samples, mean bin %.2f"}, frozen, low, high, period, total, mean));
  endtask

  task automatic monitor_recentre();
    logic ok, reached;
    logic [15:0] value;
    integer code, total;
    idle_model();
    cold_lock(ok);
    if (!ok) finish_case(1'b0, "no lock");
    ext_period = 250.0;
    ext_run = 1'b1;
    write_reg(ADDR_MON_CTRL, RUN | EXTERNAL);
    wait_monitor(2'd3, 300, reached);
    if (!reached) finish_case(1'b0, "monitor did not reach VDL");
    cycles(100);
    read_reg(ADDR_MON_STATUS, value);
    code = value[8:3];
    ext_period = 280.0;
    cycles(60);
    read_reg(ADDR_MON_STATUS, value);
    if (value[1:0] != 2'd3) finish_case(1'b0, "monitor left VDL");
    if (value[8:3] <= code) finish_case(1'b0, $sformatf("code %0d did not move up from %0d", value[8:3], code));
    total = 0;
    for (int b = 0; b <= 16; b++) begin
      read_reg(ADDR_HIST + 6'(b), value);
      if ((b == 0 || b == 16) && value != 0)
        finish_case(1'b0, $sformatf("bin %0d holds %0d out-of-window samples", b, value));
      total = total + value;
    end
    // without the clear the histogram would hold more than 160 samples here
    if (total == 0 || total > 100) finish_case(1'b0, $sformatf("%0d samples after the recentre", total));
    read_reg(ADDR_MON_STATUS, value);
    finish_case(1'b1, $sformatf("code moved from %0d to %0d, histogram restarted with %0d samples", code, value[8:3],
                                total));
  endtask

  // a ramp of 3 bins a code around codes 20 to 23: the climb freezes at 24, and CENTRE stops at 22 with 6 ones, its first mean of 5 or more
  task automatic code_hit_ramp();
    for (int c = 0; c < 64; c++) code_ones[c] = c <= 19 ? 16 : (c >= 24 ? 0 : 12 - 3 * (c - 20));
    use_bench_hit = 1'b1;
    use_code_hit = 1'b1;
  endtask

  task automatic read_sum(input logic [5:0] low_addr, input logic [5:0] high_addr, output integer sum);
    logic [15:0] low, high;
    read_reg(low_addr, low);
    read_reg(high_addr, high);
    sum = {high, low};
  endtask

  task automatic ramp_lock();
    logic ok;
    idle_model();
    cold_lock(ok);
    if (!ok) finish_case(1'b0, "no lock");
    code_hit_ramp();
  endtask

  task automatic ramp_vdl(output integer code);
    logic reached;
    logic [15:0] value;
    write_reg(ADDR_MON_CTRL, RUN);
    wait_monitor(2'd3, 300, reached);
    if (!reached) finish_case(1'b0, "monitor did not reach VDL");
    cycles(20);
    read_reg(ADDR_MON_STATUS, value);
    code = value[8:3];
    if (value[1:0] != 2'd3 || code != 22) finish_case(1'b0, $sformatf("state %0d at code %0d, not VDL at 22",
                                                                      value[1:0], code));
  endtask

  task automatic monitor_calibration();
    logic [15:0] value;
    string order;
    integer base, upper, lower, want_upper, want_lower, samples, elapsed, busy_reads, code, setting;
    if (!$value$plusargs("cal_order=%s", order) || order.len() != CAL_RECORDED)
      finish_case(1'b0, $sformatf("no +cal_order of %0d codes", CAL_RECORDED));
    for (int k = 0; k < CAL_RECORDED; k++)
      if (order[k] != "0" && order[k] != "1") finish_case(1'b0, {"+cal_order is not binary: ", order});

    // refused outside VDL
    ramp_lock();
    write_reg(ADDR_MON_CTRL, CALIBRATE);
    cycles(2);
    read_reg(ADDR_ERRORS, value);
    if (value[2] != 1'b1) finish_case(1'b0, "CAL in IDLE did not set ARM_REFUSED");
    read_reg(ADDR_MON_CTRL, value);
    if (value[4]) finish_case(1'b0, "CAL in IDLE started a calibration");
    write_reg(ADDR_ERRORS, 16'h003F);

    // full calibration
    ramp_vdl(base);
    cal_recording = 1'b1;
    write_reg(ADDR_MON_CTRL, RUN | CALIBRATE);
    read_reg(ADDR_MON_CTRL, value);
    if (!value[4]) finish_case(1'b0, "CAL does not read 1 after the start");
    cycles(1000);
    samples = 0;
    for (int b = 0; b <= 16; b++) begin
      read_reg(ADDR_HIST + 6'(b), value);
      samples = samples + value;
    end
    if (samples != 0)
      finish_case(1'b0, $sformatf("histogram counted %0d samples during the calibration", samples));
    busy_reads = 0;
    value = 16'h0010;
    while (value[4] && busy_reads < CAL_SAMPLES / 100 + 100) begin
      cycles(100);
      read_reg(ADDR_MON_CTRL, value);
      busy_reads = busy_reads + 1;
    end
    if (value[4]) finish_case(1'b0, $sformatf("calibration still busy after %0d cycles", 100 * busy_reads));

    // the start cycle, the driven cycles and the two samples still in flight at the end
    if (cal_cycles != CAL_SAMPLES + 3)
      finish_case(1'b0, $sformatf("busy for %0d cycles, not %0d", cal_cycles, CAL_SAMPLES + 3));
    if (cal_codes[0] != base) finish_case(1'b0, $sformatf("code %0d in the start cycle", cal_codes[0]));
    if (cal_dithers[0] != 0) finish_case(1'b0, $sformatf("dither %0d in the start cycle", cal_dithers[0]));
    for (int k = 0; k < CAL_RECORDED; k++) begin
      code = order[k] == "1" ? base - 1 : base;
      if (cal_codes[k + 1] != code)
        finish_case(1'b0, $sformatf("driven code %0d is %0d, the order gives %0d", k, cal_codes[k + 1], code));
    end

    // the sequence register shifts towards bit 0, so its bits 3 to 1 in a cycle are the order's next three codes
    for (int k = 0; k + 3 < CAL_RECORDED; k++) begin
      setting = 4 * (order[k + 3] == "1") + 2 * (order[k + 2] == "1") + (order[k + 1] == "1");
      if (cal_dithers[k + 1] != setting)
        finish_case(1'b0, $sformatf("dither %0d is %0d, the order gives %0d", k, cal_dithers[k + 1], setting));
    end

    read_reg(ADDR_MON_STATUS, value);
    if (!value[15]) finish_case(1'b0, "CAL_DONE not set");
    if (value[1:0] != 2'd3 || value[8:3] != 6'(base))
      finish_case(1'b0, $sformatf("state %0d at code %0d after the calibration", value[1:0], value[8:3]));
    read_reg(ADDR_CAL_CODE, value);
    if (value != 16'(base)) finish_case(1'b0, $sformatf("CAL_CODE reads %0d", value));
    read_reg(ADDR_ERRORS, value);
    if (value != 16'd0) finish_case(1'b0, $sformatf("ERRORS reads %h", value));
    want_upper = (CAL_SAMPLES / 2) * code_ones[base];
    want_lower = (CAL_SAMPLES / 2 + 1) * code_ones[base - 1];
    read_sum(ADDR_CAL_UPPER_LO, ADDR_CAL_UPPER_HI, upper);
    read_sum(ADDR_CAL_LOWER_LO, ADDR_CAL_LOWER_HI, lower);
    if (upper != want_upper || lower != want_lower)
      finish_case(1'b0, $sformatf("sums %0d and %0d, not %0d and %0d", upper, lower, want_upper, want_lower));

    // VDL resumes at the base code with an empty histogram and without the flushed samples at base - 1, so the
    // base code's bin holds one sample a cycle from the third cycle after the end
    cycles(50);
    for (int b = 0; b <= 16; b++) begin
      read_reg(ADDR_HIST + 6'(b), value);
      if (b == code_ones[base]) begin
        samples = value;
        elapsed = cycle - cal_end_cycle;
      end else if (value != 0)
        finish_case(1'b0, $sformatf("bin %0d holds %0d samples after the calibration", b, value));
    end
    if (samples < elapsed - 3 || samples > elapsed)
      finish_case(1'b0, $sformatf("%0d samples in VDL %0d cycles after the calibration", samples, elapsed));
    if (dither_outside != 0)
      finish_case(1'b0, $sformatf("dither not 0 in %0d cycles outside the calibration", dither_outside));
    finish_case(1'b1, $sformatf({"refused in IDLE, base %0d, first %0d codes and %0d dither settings in order, ",
                                 "busy %0d cycles, sums %0d and %0d, %0d samples in VDL %0d cycles after, dither 0 ",
                                 "outside"},
                                base, CAL_RECORDED, CAL_RECORDED - 3, cal_cycles, upper, lower, samples, elapsed));
  endtask

  task automatic monitor_calibration_clip();
    logic reached;
    logic [15:0] value;
    integer base, waited, clipped, counted;
    ramp_lock();
    ramp_vdl(base);
    code_ones[base - 1] = 16;
    write_reg(ADDR_MON_CTRL, RUN | CALIBRATE);
    clipped = -1;
    for (int k = 0; k < 40 && clipped < 0; k++) begin
      read_reg(ADDR_ERRORS, value);
      if (value[5]) clipped = k;
    end
    if (clipped < 0) finish_case(1'b0, "no CAL_CLIP within 40 cycles of a start whose first codes read 16 ones");
    read_reg(ADDR_MON_CTRL, value);
    if (!value[4]) finish_case(1'b0, "a clipped sample stopped the calibration");

    // a second CAL while busy is refused and the calibration runs on
    write_reg(ADDR_ERRORS, 16'h003F);
    counted = dut.monitor.cal_count;
    write_reg(ADDR_MON_CTRL, RUN | CALIBRATE);
    cycles(4);
    read_reg(ADDR_ERRORS, value);
    if (!value[2]) finish_case(1'b0, "CAL while busy did not set ARM_REFUSED");
    if (dut.monitor.cal_count < counted + 4)
      finish_case(1'b0, $sformatf("count went from %0d to %0d over a refused CAL", counted, dut.monitor.cal_count));

    // a loss of lock ends it without CAL_DONE
    swallow = 3;
    wait_loss(64, waited);
    if (waited < 0) finish_case(1'b0, "three missing fb edges without loss of lock");
    cycles(1);
    read_reg(ADDR_MON_CTRL, value);
    if (value[4]) finish_case(1'b0, "still calibrating after loss of lock");
    read_reg(ADDR_MON_STATUS, value);
    if (value[15] || value[1:0] != 2'd0)
      finish_case(1'b0, $sformatf("MON_STATUS reads %h after loss of lock", value));

    // VDL at code 0 has no code below it
    wait_for(LOCK_LIMIT, 1'b1, reached);
    if (!reached) finish_case(1'b0, "no lock after the loss");
    for (int c = 0; c < 64; c++) code_ones[c] = c == 0 ? 3 : 0;
    write_reg(ADDR_ERRORS, 16'h003F);
    write_reg(ADDR_MON_CTRL, RUN);
    wait_monitor(2'd3, 300, reached);
    read_reg(ADDR_MON_STATUS, value);
    if (!reached || value[8:3] != 6'd0) finish_case(1'b0, $sformatf("MON_STATUS reads %h, not VDL at code 0", value));
    write_reg(ADDR_MON_CTRL, RUN | CALIBRATE);
    cycles(2);
    read_reg(ADDR_ERRORS, value);
    if (!value[2]) finish_case(1'b0, "CAL at code 0 did not set ARM_REFUSED");
    read_reg(ADDR_MON_CTRL, value);
    if (value[4]) finish_case(1'b0, "CAL at code 0 started a calibration");
    finish_case(1'b1, $sformatf({"CAL_CLIP after %0d reads, CAL refused while busy, calibration ended by loss of ",
                                 "lock without CAL_DONE, CAL refused at code 0"}, clipped + 1));
  endtask

  // dispatch
  initial begin
    real f14, f15;
    #1 rst_n = 1'b0;
    if (!$value$plusargs("case=%s", case_name)) begin
      $display("ERROR no +case=NAME");
      $finish(2);
    end
    void'($value$plusargs("seed=%d", seed));
    points = $rtoi(rnm::param("vco_points"));
    for (int k = 0; k < points; k++) volts[k] = rnm::param($sformatf("vco_v_%0d", k));
    for (int b = 0; b < 16; b++)
      for (int k = 0; k < points; k++) table_hz[b][k] = rnm::param($sformatf("vco_f_%0d_%0d", b, k));
    vctrl_low = rnm::param("vctrl_low");
    vctrl_high = rnm::param("vctrl_high");
    preset_v = rnm::param("preset_v");
    coarse_unit = rnm::param("coarse_unit_s") * 1.0e12;
    coarse_offset = rnm::param("coarse_offset_s") * 1.0e12;
    f14 = band_hz(14, preset_v);
    f15 = band_hz(15, preset_v);

    if (case_name == "r1_step_10") r1_target(target_hz(8) / (f14 + 0.1 * (f15 - f14)), 14, 14);
    else if (case_name == "r1_step_50") r1_target(target_hz(8) / (f14 + 0.5 * (f15 - f14)), 14, 15);
    else if (case_name == "r1_step_90") r1_target(target_hz(8) / (f14 + 0.9 * (f15 - f14)), 15, 15);
    else if (case_name == "r1_below_band0_1") r1_target(target_hz(8) / (0.99 * band_hz(0, preset_v)), 0, 0);
    else if (case_name == "r1_below_band0_4") r1_target(target_hz(8) / (0.96 * band_hz(0, preset_v)), 0, 0);
    else if (case_name == "r1_beyond_band15") r1_beyond();
    else if (case_name == "r2_clamp_0p5") r2_clamp(0.005);
    else if (case_name == "r2_clamp_1p5") r2_clamp(0.015);
    else if (case_name == "r2_drift") r2_drift();
    else if (case_name == "r3_synchroniser") r3_sync(10000);
    else if (case_name == "c3_slow_0p5") c3_slow(0.005);
    else if (case_name == "c3_slow_1p2") c3_slow(0.012);
    else if (case_name == "c4_m_up") c4_m_step(9);
    else if (case_name == "c4_m_down") c4_m_step(7);
    else if (case_name == "c6_saturation") c6_saturation();
    else if (case_name == "r6_code_zero") r6_code_zero();
    else if (case_name == "r6_arm_during_search") r6_arm_during_search();
    else if (case_name == "r6_search_in_vdl") r6_search_in_vdl();
    else if (case_name == "m_refused") m_refused();
    else if (case_name == "ref_stop") ref_stop();
    else if (case_name == "monitor_dll") monitor_dll();
    else if (case_name == "monitor_recentre") monitor_recentre();
    else if (case_name == "monitor_calibration") monitor_calibration();
    else if (case_name == "monitor_calibration_clip") monitor_calibration_clip();
    else if (case_name == "g3_m_up") m_write_walk(10, 9);
    else if (case_name == "g3_m_down") m_write_walk(6, 9);
    else if (case_name == "floor_settle_entries") floor_settle_entries();
    else begin
      $display("ERROR unknown case %s", case_name);
      $finish(2);
    end
  end

  // watchdog by simulated cycles, longer for a full calibration
  initial begin
    integer limit;
    #2;
    limit = case_name == "monitor_calibration" ? 80000 : 30000;
    #(REF_PERIOD * limit);
    finish_case(1'b0, $sformatf("watchdog: case ran past %0d reference cycles", limit));
  end

endmodule
