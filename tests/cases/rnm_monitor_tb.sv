`timescale 1fs/1fs

module rnm_monitor_tb;

  logic ref_clk = 1'b0;
  logic ext_clk = 1'b0;
  logic arm = 1'b0;
  logic clear = 1'b1;
  logic [5:0] code = 6'd28;
  logic [2:0] dither = 3'd0;
  logic [15:0] hit;
  int code_value = 28;
  int dither_value = 0;

  monitor_model u_monitor (
    .ref_clk(ref_clk), .clk(1'b0), .ext_clk(ext_clk), .sel_ext(1'b1), .arm(arm), .clear(clear),
    .coarse_code(code), .dither(dither), .hit(hit)
  );

  always #2_000_000 ref_clk = ~ref_clk;
  always #125_000 ext_clk = ~ext_clk;

  // the gate's start against the last release of clear
  realtime released, started;
  always @(negedge clear) released = $realtime;
  always @(posedge u_monitor.u_gate.start) started = $realtime;

  // one sample a reference cycle: clear, arm, read after the retime. +armed holds arm high throughout, as the
  // state machine does, and +release_ps moves the release within the cycle.
  int release_ps = 400;
  logic armed;

  initial begin
    void'($value$plusargs("code=%d", code_value));
    void'($value$plusargs("release_ps=%d", release_ps));
    void'($value$plusargs("dither=%d", dither_value));
    armed = $test$plusargs("armed") != 0;
    code = 6'(code_value);
    dither = 3'(dither_value);
    arm = armed;
    repeat (3) begin
      @(posedge ref_clk);
      #(release_ps * 1_000) clear = 1'b0;
      #100_000 arm = 1'b1;
      @(negedge ref_clk);
      #1_000 arm = armed;
      @(posedge ref_clk);
      clear = 1'b1;
    end
    $display("hit = %0d", $countones(hit));
    $display("thermometer = %0d", hit == (16'hffff >> (16 - $countones(hit))));
    $display("start_after_release_ps = %0.3f", (started - released) / 1_000.0);
    $finish;
  end

endmodule
