`timescale 1ps/1ps
module monitor_transfer_tb;

  localparam int WIDTH = 16;
  localparam int CODES = 64;
  localparam int DITHERS = 8;
  localparam real REFERENCE_S = 4e-9;
  localparam real TWO_PI = 6.283185307179586;
  localparam string FORMAT = "skovel monitor transfer text 2";
  localparam logic [1:0] IDLE = 2'd0;
  localparam logic [1:0] VDL = 2'd3;

  // design, driven as software drives the registers
  logic ref_clk = 1'b0;
  logic reset_n = 1'b0;
  logic run_request = 1'b0;
  logic cal_request = 1'b0;
  logic [5:0] start_code = '0;
  logic [15:0] hit = '0;

  wire arm, clear, done, arm_refused, start_error, range_error, cal_busy, cal_done, cal_clip;
  wire [5:0] coarse_code, frozen_code, cal_base;
  wire [2:0] dither;
  wire [1:0] state_code;
  wire [16:0][11:0] histogram;
  wire [18:0] cal_sum_upper, cal_sum_lower;

  monitor_fsm dut (
    .ref_clk(ref_clk),
    .reset_n(reset_n),
    .locked(1'b1),
    .restart(1'b0),
    .run_request(run_request),
    .stop_request(1'b0),
    .clear_request(1'b0),
    .cal_request(cal_request),
    .hold(1'b0),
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

  // measured transfer, seconds
  real coarse_delay [CODES];
  real gate_skew;
  real thresholds [2][WIDTH];
  real dither_delay [DITHERS];

  // clock under test and gate of one case
  real rate, phase, amplitude, period, offset, release_delay, setup, jitter;
  logic [63:0] seed;
  real radians_per_period;
  longint clock_index;
  real clock_time;
  logic [WIDTH-1:0] previous;
  logic [WIDTH-1:0] pending;

  integer log_file = 0;
  integer case_index = 0;
  longint cycle;

  function automatic logic [63:0] mix(logic [63:0] value);
    logic [63:0] z;
    z = value;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    return z ^ (z >> 31);
  endfunction

  // seeded period jitter as a function of the period's index, because a period is looked at more than once
  function automatic real gaussian(longint index);
    logic [63:0] first, second;
    real u1, u2;
    first = mix(seed + 64'(index + 1) * 64'h9E3779B97F4A7C15);
    second = mix(first);
    u1 = ($itor(first >> 11) + 1.0) / 9007199254740992.0;
    u2 = $itor(second >> 11) / 9007199254740992.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(TWO_PI * u2);
  endfunction

  function automatic real period_of(longint index);
    real value;
    value = period + amplitude / 2.0 * $sin(radians_per_period * $itor(index) + phase);
    if (jitter > 0.0) value = value + jitter * gaussian(index);
    return value;
  endfunction

  function automatic string bit_string(logic [WIDTH-1:0] bits);
    string text = "";
    for (int i = 0; i < WIDTH; i++) text = {text, bits[i] ? "1" : "0"};
    return text;
  endfunction

  task automatic read_number(integer file, string what, output real value);
    integer count;
    count = $fscanf(file, "%f", value);
    if (count != 1) $fatal(1, "monitor_transfer_tb: transfer file ends or is garbled at %s", what);
  endtask

  task automatic read_transfer(string path);
    integer file;
    string line;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "monitor_transfer_tb: cannot open transfer %s", path);
    if ($fgets(line, file) == 0 || line != {FORMAT, "\n"})
      $fatal(1, "monitor_transfer_tb: %s is not a transfer text", path);
    for (int code = 0; code < CODES; code++) read_number(file, $sformatf("coarse delay %0d", code), coarse_delay[code]);
    read_number(file, "gate skew", gate_skew);
    for (int row = 0; row < 2; row++)
      for (int position = 0; position < WIDTH; position++)
        read_number(file, $sformatf("threshold %0d of row %0d", position, row), thresholds[row][position]);
    for (int setting = 0; setting < DITHERS; setting++)
      read_number(file, $sformatf("dither %0d", setting), dither_delay[setting]);
    $fclose(file);
  endtask

  // one sample of an armed cycle: clear is released at the falling reference edge plus the release delay, the
  // synchroniser takes it at the first rising clock edge a set-up time later, and start and stop follow on the
  // next two rising edges, so the sampled period is the one that begins at the start edge. The code and the dither
  // setting are those registered at the rising edge of the cycle.
  task automatic take_sample();
    real release_time, sampled, interval, threshold, distance, margin;
    logic [WIDTH-1:0] bits;
    release_time = $itor(cycle) * REFERENCE_S + REFERENCE_S / 2.0 + release_delay;
    while (clock_time < release_time + setup) begin
      clock_time = clock_time + period_of(clock_index);
      clock_index = clock_index + 1;
    end
    sampled = period_of(clock_index + 1);

    interval = sampled + gate_skew + dither_delay[dither] - coarse_delay[coarse_code];
    margin = 1.0;
    for (int i = 0; i < WIDTH; i++) begin
      threshold = thresholds[previous[i]][i];
      bits[i] = interval > threshold;
      distance = interval > threshold ? interval - threshold : threshold - interval;
      if (distance < margin) margin = distance;
    end

    if (log_file != 0)
      $fwrite(log_file, "sample %0d %0d %0d %0d %.17e %.17e %s %.17e\n", case_index, cycle, coarse_code, dither, sampled,
              interval, bit_string(bits), margin);
    pending = bits;
    previous = bits;
  endtask

  task automatic print_registers(bit timeout, bit went_idle, bit [3:0] flags);
    string text;
    $display("case = %0d", case_index);
    $display("cycles = %0d", cycle);
    $display("timeout = %0d", timeout);
    $display("went_idle = %0d", went_idle);
    $display("start_error = %0d", flags[0]);
    $display("range_error = %0d", flags[1]);
    $display("arm_refused = %0d", flags[2]);
    $display("cal_clip = %0d", flags[3]);
    $display("cal_busy = %0d", cal_busy);
    $display("cal_done = %0d", cal_done);
    $display("done = %0d", done);
    $display("state = %0d", state_code);
    $display("coarse_code = %0d", coarse_code);
    $display("frozen_code = %0d", frozen_code);
    $display("cal_base = %0d", cal_base);
    $display("cal_sum_upper = %0d", cal_sum_upper);
    $display("cal_sum_lower = %0d", cal_sum_lower);
    text = "";
    for (int i = 0; i < 17; i++) text = {text, $sformatf(" %0d", histogram[i])};
    $display("histogram =%s", text);
    $display("end = %0d", case_index);
  endtask

  task automatic run_case(longint limit);
    typedef enum {WRITE_RUN, WAIT_VDL, WAIT_CAL, WAIT_DONE} step_t;
    step_t step;
    bit ended, timeout, went_idle;
    bit [3:0] flags;

    // reset
    reset_n = 1'b0;
    run_request = 1'b0;
    cal_request = 1'b0;
    hit = '0;
    repeat (2) begin
      ref_clk = 1'b1;
      #2000;
      ref_clk = 1'b0;
      #2000;
    end
    reset_n = 1'b1;
    #2000;

    clock_index = 0;
    clock_time = offset;
    previous = '0;
    pending = '0;
    step = WRITE_RUN;
    ended = 1'b0;
    timeout = 1'b0;
    went_idle = 1'b0;
    flags = '0;

    for (cycle = 0; !ended; cycle++) begin
      ref_clk = 1'b1;
      #1000;

      // software: RUN, then CAL in VDL, then CAL_DONE and DONE
      flags = flags | {cal_clip, arm_refused, range_error, start_error};
      run_request = 1'b0;
      cal_request = 1'b0;
      if (cycle >= limit) begin
        timeout = 1'b1;
        ended = 1'b1;
      end else if (step != WRITE_RUN && state_code == IDLE) begin
        went_idle = 1'b1;
        ended = 1'b1;
      end else begin
        case (step)
          WRITE_RUN: begin
            run_request = 1'b1;
            step = WAIT_VDL;
          end
          WAIT_VDL: if (state_code == VDL) begin
            cal_request = 1'b1;
            step = WAIT_CAL;
          end
          WAIT_CAL: if (cal_done) step = WAIT_DONE;
          WAIT_DONE: if (done) ended = 1'b1;
          default: ;
        endcase
      end
      if (ended) print_registers(timeout, went_idle, flags);

      #1000;
      ref_clk = 1'b0;
      #1000;

      // retime cell loads the last cycle's sample, then the gate takes this cycle's pair
      hit = pending;
      if (!clear && !arm) $fatal(1, "monitor_transfer_tb: gate released while disarmed in cycle %0d", cycle);
      if (!clear) take_sample();
      #1000;
    end
  endtask

  initial begin
    string transfer_path, cases_path, log_path;
    integer cases_file, count;
    longint limit;
    integer code;
    longint case_seed;

    if (!$value$plusargs("transfer=%s", transfer_path)) $fatal(1, "monitor_transfer_tb: no +transfer");
    if (!$value$plusargs("cases=%s", cases_path)) $fatal(1, "monitor_transfer_tb: no +cases");
    if (!$value$plusargs("limit=%d", limit) || limit <= 0) $fatal(1, "monitor_transfer_tb: no +limit");
    if ($value$plusargs("log=%s", log_path)) begin
      log_file = $fopen(log_path, "w");
      if (log_file == 0) $fatal(1, "monitor_transfer_tb: cannot write %s", log_path);
    end
    read_transfer(transfer_path);

    cases_file = $fopen(cases_path, "r");
    if (cases_file == 0) $fatal(1, "monitor_transfer_tb: cannot open cases %s", cases_path);
    forever begin
      count = $fscanf(cases_file, "%f %f %f %f %f %f %f %d %f %d", rate, phase, amplitude, period, offset,
                      release_delay, setup, code, jitter, case_seed);
      if (count <= 0) break;
      if (count != 10 || code < 0 || code >= CODES || jitter < 0.0)
        $fatal(1, "monitor_transfer_tb: case %0d is garbled", case_index);
      start_code = 6'(code);
      seed = 64'(case_seed);
      radians_per_period = TWO_PI * rate * period / REFERENCE_S;
      run_case(limit);
      case_index = case_index + 1;
    end
    $fclose(cases_file);
    if (log_file != 0) $fclose(log_file);
    $display("cases = %0d", case_index);
    $finish;
  end

endmodule
