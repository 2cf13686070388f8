`timescale 1ps / 1ps

module gate_timing_tb;

  localparam int REFERENCE_PS = 4000;
  localparam int CYCLES = 24;

  logic ref_clk = 1'b0;
  logic reset_n = 1'b0;
  logic run_request = 1'b0;
  logic stop_request = 1'b0;
  logic arm, clear;
  logic [5:0] coarse_code, frozen_code, cal_base;
  logic [1:0] state_code;
  logic done, arm_refused, start_error, range_error, cal_busy, cal_done, cal_clip;
  logic [16:0][11:0] histogram;
  logic [18:0] cal_sum_upper, cal_sum_lower;

  // every cell hit, so the search climbs from code 0 and stays armed for 63 cycles
  monitor_fsm dut (
    .ref_clk(ref_clk), .reset_n(reset_n), .locked(1'b1), .restart(1'b0), .run_request(run_request),
    .stop_request(stop_request), .clear_request(1'b0), .cal_request(1'b0), .hold(1'b0), .start_code(6'd0),
    .hit(16'hffff), .arm(arm), .clear(clear), .coarse_code(coarse_code), .state_code(state_code), .done(done),
    .frozen_code(frozen_code), .arm_refused(arm_refused), .start_error(start_error), .range_error(range_error),
    .histogram(histogram), .cal_busy(cal_busy), .cal_done(cal_done), .cal_clip(cal_clip), .cal_base(cal_base),
    .cal_sum_upper(cal_sum_upper), .cal_sum_lower(cal_sum_lower)
  );

  always #(REFERENCE_PS / 2) ref_clk = ~ref_clk;

  // times in ps from the rising reference edge that takes the first run request
  string sequence_name = "";
  time origin = 0;
  logic recording = 1'b0;

  always @(arm) if (recording) $display("change %s arm %0d %0t", sequence_name, arm, $time - origin);
  always @(clear) if (recording) $display("change %s clear %0d %0t", sequence_name, clear, $time - origin);
  always @(posedge ref_clk) if (recording) $display("change %s ref 1 %0t", sequence_name, $time - origin);
  always @(negedge ref_clk) if (recording) $display("change %s ref 0 %0t", sequence_name, $time - origin);

  task automatic run(input string name, input logic rearm);
    reset_n = 1'b0;
    run_request = 1'b0;
    stop_request = 1'b0;
    repeat (2) @(posedge ref_clk);
    #1 reset_n = 1'b1;
    @(negedge ref_clk);
    #1;
    sequence_name = name;
    $display("initial %s arm %0d", name, arm);
    $display("initial %s clear %0d", name, clear);
    run_request = 1'b1;
    // a stop request with every run request leaves IDLE and returns to it on alternate cycles
    stop_request = rearm;
    origin = $time - 1 + REFERENCE_PS / 2;
    recording = 1'b1;
    repeat (CYCLES) @(posedge ref_clk);
    #(REFERENCE_PS / 4);
    recording = 1'b0;
    $display("end %s %0t", name, $time - origin);
  endtask

  initial begin
    $display("reference_ps = %0d", REFERENCE_PS);
    run("armed", 1'b0);
    run("rearm", 1'b1);
    $finish(0);
  end

endmodule
