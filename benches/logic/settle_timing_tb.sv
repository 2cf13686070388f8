`timescale 1ns / 1ps

module settle_timing_tb;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b0;
  logic fb = 1'b0;
  logic [3:0] band, icp, m;
  logic preset, floor_settle, arm, clear, sel_ext, locked, fail;
  logic [5:0] coarse_code;
  logic [15:0] reg_rdata;

  skovel_ctrl dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .fb(fb), .band(band), .icp(icp), .m(m), .preset(preset),
    .floor_settle(floor_settle), .hit(16'h0), .coarse_code(coarse_code), .arm(arm), .clear(clear),
    .sel_ext(sel_ext), .reg_we(1'b0), .reg_addr(6'h0), .reg_wdata(16'h0), .reg_rdata(reg_rdata),
    .locked(locked), .fail(fail)
  );

  always #2 ref_clk = ~ref_clk;

  // cycles counted in rising reference edges after the release of rst_n, which falls between two edges
  integer cycle = 0;
  integer settle_fall = -1;
  integer search_start = -1;
  logic settle_in_reset;

  initial begin
    repeat (3) @(posedge ref_clk);
    settle_in_reset = floor_settle;
    #1 rst_n = 1'b1;
    while (search_start < 0 && cycle < 200) begin
      @(posedge ref_clk);
      #0.1;
      cycle = cycle + 1;
      if (settle_fall < 0 && floor_settle === 1'b0) settle_fall = cycle;
      if (dut.search_start === 1'b1) search_start = cycle;
    end
    $display("settle_in_reset = %0d", settle_in_reset);
    $display("settle_fall_cycle = %0d", settle_fall);
    $display("search_start_cycle = %0d", search_start);
    $display("search_settle_cycles = %0d", dut.search.SETTLE_CYCLES);
    $display("search_count_cycles = %0d", dut.search.COUNT_CYCLES);
    $finish;
  end

endmodule
