`timescale 1fs/1fs

module rnm_divider_tb;

  logic clk = 1'b0;
  logic tap, out, half, fb;
  logic [3:0] m;
  int ratio = 8;
  int clock_edges = 0;
  int fb_edges = 0;
  int first_count, last_count;
  real jitter = 0.0;
  real fb_time = 0.0;
  real longest = 0.0;
  real shortest = 1.0;

  buf_model u_buf (.in(clk), .out(out), .div(tap));
  div2_model u_div2 (.clk(tap), .q(half));
  divm_model u_divm (.clk(half), .m(m), .jitter_s(jitter), .fb(fb));

  always #125_000 clk = ~clk;

  always @(posedge clk) clock_edges++;

  always @(posedge fb) begin
    if (fb_edges >= 2) begin
      if ($realtime * 1e-15 - fb_time > longest) longest = $realtime * 1e-15 - fb_time;
      if ($realtime * 1e-15 - fb_time < shortest) shortest = $realtime * 1e-15 - fb_time;
    end
    fb_time = $realtime * 1e-15;
    fb_edges++;
    if (fb_edges == 2) first_count = clock_edges;
    last_count = clock_edges;
  end

  initial begin
    void'($value$plusargs("m=%d", ratio));
    void'($value$plusargs("jitter=%f", jitter));
    m = 4'(ratio);
    #100_000_000;
    $display("fb_edges = %0d", fb_edges);
    $display("clock_edges_per_fb = %.6f", real'(last_count - first_count) / (fb_edges - 2));
    $display("longest_s = %.6e", longest);
    $display("shortest_s = %.6e", shortest);
    $finish;
  end

endmodule
