module regs (
  input  logic ref_clk,
  input  logic reset_n,
  input  logic reg_we,
  input  logic [5:0] reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,

  input  logic locked,
  input  logic fail,
  input  logic [2:0] sequencer_state,
  input  logic [3:0] band,
  input  logic [3:0] icp,
  input  logic [1:0] monitor_state,
  input  logic monitor_done,
  input  logic [5:0] coarse_code,
  input  logic [5:0] frozen_code,
  input  logic arm_refused,
  input  logic start_error,
  input  logic range_error,
  input  logic [16:0][11:0] histogram,
  input  logic cal_busy,
  input  logic cal_done,
  input  logic cal_clip,
  input  logic [5:0] cal_base,
  input  logic [18:0] cal_sum_upper,
  input  logic [18:0] cal_sum_lower,

  output logic [3:0] m,
  output logic [63:0] pump_table,
  output logic restart,
  output logic run_request,
  output logic stop_request,
  output logic clear_request,
  output logic cal_request,
  output logic sel_ext,
  output logic hold,
  output logic [5:0] start_code
);

  `include "pump_table.svh"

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
  localparam logic [3:0] M_RESET = 4'd8;

  logic [5:0] errors;
  logic m_legal;
  logic m_write;
  logic pump_write;
  logic mon_write;
  logic [5:0] error_set;
  logic pump_read;
  logic [3:0] pump_entry;
  logic [11:0] histogram_entry;
  logic [5:0] histogram_index;
  logic [15:0] upper_low;
  logic [2:0] upper_high;
  logic [15:0] lower_low;
  logic [2:0] lower_high;

  assign m_write = reg_we && reg_addr == ADDR_M;
  assign pump_write = reg_we && reg_addr[5:4] == ADDR_PUMP[5:4];
  assign mon_write = reg_we && reg_addr == ADDR_MON_CTRL;
  assign m_legal = reg_wdata >= 16'd6 && reg_wdata <= 16'd10;

  assign error_set = {cal_clip, range_error, start_error, arm_refused,
                      pump_write && reg_wdata[3:0] == 4'd0, m_write && !m_legal};

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      m <= M_RESET;
      pump_table <= PUMP_TABLE_RESET;
      errors <= '0;
      restart <= 1'b0;
      run_request <= 1'b0;
      stop_request <= 1'b0;
      clear_request <= 1'b0;
      cal_request <= 1'b0;
      sel_ext <= 1'b0;
      hold <= 1'b0;
      start_code <= '0;
    end else begin
      restart <= m_write && m_legal;
      run_request <= mon_write && reg_wdata[0];
      stop_request <= mon_write && !reg_wdata[0];
      clear_request <= mon_write && reg_wdata[3];
      cal_request <= mon_write && reg_wdata[4];

      if (m_write && m_legal) m <= reg_wdata[3:0];

      // pump code 0 would leave the loop without current, so it is refused like an illegal M
      if (pump_write && reg_wdata[3:0] != 4'd0) pump_table[4 * reg_addr[3:0] +: 4] <= reg_wdata[3:0];

      if (mon_write) begin
        sel_ext <= reg_wdata[1];
        hold <= reg_wdata[2];
      end

      if (reg_we && reg_addr == ADDR_MON_START) start_code <= reg_wdata[5:0];

      if (reg_we && reg_addr == ADDR_ERRORS) errors <= (errors & ~reg_wdata[5:0]) | error_set;
      else errors <= errors | error_set;
    end
  end

  // read
  assign pump_read = reg_addr[5:4] == ADDR_PUMP[5:4];
  assign pump_entry = pump_table[4 * reg_addr[3:0] +: 4];
  assign histogram_index = reg_addr - ADDR_HIST;
  assign histogram_entry = histogram_index <= 6'd16 ? histogram[histogram_index[4:0]] : '0;
  assign {upper_high, upper_low} = cal_sum_upper;
  assign {lower_high, lower_low} = cal_sum_lower;

  always_comb begin
    reg_rdata = '0;
    if (reg_addr == ADDR_M) reg_rdata[3:0] = m;
    else if (reg_addr == ADDR_STATUS) reg_rdata = {1'b0, sequencer_state, icp, band, 2'b0, fail, locked};
    else if (reg_addr == ADDR_ERRORS) reg_rdata[5:0] = errors;
    else if (reg_addr == ADDR_MON_CTRL) reg_rdata[4:0] = {cal_busy, 1'b0, hold, sel_ext, monitor_state != 2'd0};
    else if (reg_addr == ADDR_MON_START) reg_rdata[5:0] = start_code;
    else if (reg_addr == ADDR_MON_STATUS)
      reg_rdata = {cal_done, frozen_code, coarse_code, monitor_done, monitor_state};
    else if (reg_addr == ADDR_CAL_UPPER_LO) reg_rdata = upper_low;
    else if (reg_addr == ADDR_CAL_UPPER_HI) reg_rdata[2:0] = upper_high;
    else if (reg_addr == ADDR_CAL_LOWER_LO) reg_rdata = lower_low;
    else if (reg_addr == ADDR_CAL_LOWER_HI) reg_rdata[2:0] = lower_high;
    else if (reg_addr == ADDR_CAL_CODE) reg_rdata[5:0] = cal_base;
    else if (pump_read) reg_rdata[3:0] = pump_entry;
    else reg_rdata[11:0] = histogram_entry;
  end

endmodule
