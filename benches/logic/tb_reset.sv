`timescale 1ps/1fs
module tb_reset;

  logic ref_clk = 1'b0;
  logic fb = 1'b0;
  logic rst_n = 1'b1;
  logic reg_we = 1'b0;
  logic [5:0] reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] hit = '0;
  wire [15:0] reg_rdata;
  wire [3:0] band, icp, m;
  wire [5:0] coarse_code;
  wire [2:0] mon_dither;
  wire preset, floor_settle, arm, clear, sel_ext, locked, fail;

  always #2000 ref_clk = !ref_clk;
  always #1990 fb = !fb;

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

  // every output bit, with the read data of the address on reg_addr
  wire [43:0] outputs = {band, icp, m, preset, floor_settle, coarse_code, mon_dither, arm, clear, sel_ext, locked, fail,
                         reg_rdata};

  logic [43:0] unknown = '0;
  integer checks = 0;

  task automatic check(input string moment);
    for (int i = 0; i < 44; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
        if (!unknown[i]) $display("unknown output bit %0d %s", i, moment);
        unknown[i] = 1'b1;
      end
    checks = checks + 1;
  endtask

  task automatic check_addresses(input string moment);
    for (int a = 0; a < 64; a++) begin
      reg_addr = 6'(a);
      #1 check($sformatf("%s, address %0d", moment, a));
    end
    reg_addr = '0;
  endtask

  integer count;

  initial begin
    #100 rst_n = 1'b0;
    #1 check("at reset assertion, before any clock");
    check_addresses("in reset, before any clock");
    @(posedge ref_clk);
    #1 check("after the first clock in reset");
    repeat (2) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n = 1'b1;
    for (int k = 0; k < 8; k++) begin
      @(posedge ref_clk);
      #1 check($sformatf("at clock %0d after release", k + 1));
    end
    check_addresses("8 clocks after release");
    repeat (100) @(posedge ref_clk);
    #1 check_addresses("108 clocks after release");
    count = 0;
    for (int i = 0; i < 44; i++) if (unknown[i]) count = count + 1;
    $display("RESET checks %0d unknowns %0d", checks, count);
    $finish;
  end

endmodule
