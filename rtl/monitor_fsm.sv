module monitor_fsm (
  input  logic ref_clk,
  input  logic reset_n,
  input  logic locked,
  input  logic restart,
  input  logic run_request,
  input  logic stop_request,
  input  logic clear_request,
  input  logic cal_request,
  input  logic hold,
  input  logic [5:0] start_code,
  input  logic [15:0] hit,
  output logic arm,
  output logic clear,
  output logic [5:0] coarse_code,
  output logic [2:0] dither,
  output logic [1:0] state_code,
  output logic done,
  output logic [5:0] frozen_code,
  output logic arm_refused,
  output logic start_error,
  output logic range_error,
  output logic [16:0][11:0] histogram,
  output logic cal_busy,
  output logic cal_done,
  output logic cal_clip,
  output logic [5:0] cal_base,
  output logic [18:0] cal_sum_upper,
  output logic [18:0] cal_sum_lower
);

  // CENTRE stops at the first code whose 16 samples average 5 ones or more, so that the calibration's pair of codes,
  // about 3 bins apart, keeps a modulated period inside the window
  localparam int CENTRE_SAMPLES = 16;
  localparam logic [8:0] CENTRE_SUM = 9'(5 * CENTRE_SAMPLES);
  localparam logic [5:0] TOP_CODE = 6'd63;
  localparam logic [11:0] BIN_FULL = 12'd4095;
  localparam logic [15:0] LFSR_START = 16'hFFFF;
  localparam logic [15:0] CAL_SAMPLES = 16'd65535;

  typedef enum logic [1:0] {
    IDLE,
    DLL,
    CENTRE,
    VDL
  } state_t;

  state_t state;
  state_t state_next;
  logic [15:0] hit_sample;
  logic [1:0] sample_valid;
  logic [1:0][5:0] sample_code;
  logic first_sample;
  logic flush;
  logic [4:0] ones;
  logic usable;
  logic drop;
  logic hit_first;
  logic [5:0] sample_code_last;
  logic cal_start;
  logic cal_finish;
  logic cal_driven;
  logic [1:0] sample_cal;
  logic [15:0] lfsr;
  logic [15:0] cal_count;
  logic recentre;
  logic [4:0] centre_count;
  logic [8:0] centre_sum;
  logic centre_full;

  assign state_code = state;
  assign usable = sample_valid[1];
  assign hit_first = hit_sample[0];
  assign sample_code_last = sample_code[1];

  always_comb begin
    ones = '0;
    for (int i = 0; i < 16; i++) ones = ones + {4'b0, hit_sample[i]};
  end

  // the gate's clear is a pulse in the high phase of every armed cycle, so one sample is taken each cycle
  logic toggle_rise;
  logic toggle_fall;
  logic arm_fall;

  assign clear = !arm_fall || (toggle_rise ^ toggle_fall);

  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      toggle_fall <= 1'b0;
      arm_fall <= 1'b0;
    end else begin
      toggle_fall <= toggle_rise;
      arm_fall <= arm;
    end
  end

  assign drop = !locked || restart;

  // samples of the current CENTRE code
  assign centre_full = usable && centre_count == 5'(CENTRE_SAMPLES - 1);

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      centre_count <= '0;
      centre_sum <= '0;
    end else if (state != CENTRE || flush) begin
      centre_count <= '0;
      centre_sum <= '0;
    end else if (usable) begin
      centre_count <= centre_count + 5'd1;
      centre_sum <= centre_sum + 9'(ones);
    end
  end

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      toggle_rise <= 1'b0;
      arm <= 1'b0;
    end else begin
      toggle_rise <= toggle_rise ^ (state_next != IDLE);
      arm <= state_next != IDLE;
    end
  end

  // the retime cell loads a sample at the falling edge after its cycle and the input flop takes it at the next
  // rising edge, so every cycle's code is carried along for two cycles until its sample arrives
  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      hit_sample <= '0;
      sample_valid <= '0;
      sample_code <= '0;
      sample_cal <= '0;
    end else begin
      hit_sample <= hit;
      sample_valid <= {sample_valid[0] && !flush, arm && !flush};
      sample_code <= {sample_code[0], coarse_code};
      sample_cal <= {sample_cal[0] && !flush, cal_driven && !flush};
    end
  end

  // step calibration
  // the start cycle still runs at the old code, so only cycles whose code came from the sequence are tagged
  assign cal_start = cal_request && state == VDL && !cal_busy && coarse_code != '0 && !drop && !stop_request;
  assign cal_finish = cal_busy && !drop && !stop_request && sample_cal[1] && usable &&
                      cal_count == CAL_SAMPLES - 16'd1;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      cal_busy <= 1'b0;
      cal_driven <= 1'b0;
      cal_done <= 1'b0;
      cal_clip <= 1'b0;
      cal_base <= '0;
      lfsr <= LFSR_START;
      cal_count <= '0;
      cal_sum_upper <= '0;
      cal_sum_lower <= '0;
    end else begin
      cal_clip <= 1'b0;
      cal_driven <= cal_busy && state_next == VDL && !cal_finish;

      if (cal_start) begin
        cal_busy <= 1'b1;
        cal_done <= 1'b0;
        cal_base <= coarse_code;
        lfsr <= LFSR_START;
        cal_count <= '0;
        cal_sum_upper <= '0;
        cal_sum_lower <= '0;
      end else if (cal_busy) begin
        lfsr <= {lfsr[0] ^ lfsr[1] ^ lfsr[3] ^ lfsr[12], lfsr[15:1]};

        if (sample_cal[1]) begin
          if (!usable || ones == 5'd0 || ones == 5'd16) cal_clip <= 1'b1;
          if (usable) begin
            cal_count <= cal_count + 16'd1;
            if (sample_code[1] == cal_base) cal_sum_upper <= cal_sum_upper + 19'(ones);
            else cal_sum_lower <= cal_sum_lower + 19'(ones);
          end
        end

        if (state_next != VDL) cal_busy <= 1'b0;
        else if (cal_finish) begin
          cal_busy <= 1'b0;
          cal_done <= 1'b1;
        end
      end
    end
  end

  // state machine
  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= IDLE;
      coarse_code <= '0;
      dither <= '0;
      frozen_code <= '0;
      first_sample <= 1'b0;
      done <= 1'b0;
      histogram <= '0;
      arm_refused <= 1'b0;
      start_error <= 1'b0;
      range_error <= 1'b0;
    end else begin
      arm_refused <= cal_request && !cal_start;
      start_error <= 1'b0;
      range_error <= 1'b0;
      dither <= '0;
      state <= state_next;

      if (drop && state != IDLE) begin
        histogram <= '0;
        done <= 1'b0;
        coarse_code <= '0;
      end else if (clear_request) begin
        histogram <= '0;
        done <= 1'b0;
      end

      case (state)
        IDLE: begin
          if (run_request && !locked) arm_refused <= 1'b1;
          if (state_next == DLL) begin
            coarse_code <= start_code;
            first_sample <= 1'b1;
          end
        end

        DLL: begin
          if (!drop && !stop_request) begin
            if (coarse_code != TOP_CODE) coarse_code <= coarse_code + 6'd1;
            if (usable) begin
              first_sample <= 1'b0;
              if (!hit_sample[0]) begin
                if (first_sample) start_error <= 1'b1;
                else begin
                  frozen_code <= sample_code[1];
                  coarse_code <= sample_code[1] == '0 ? '0 : sample_code[1] - 6'd1;
                end
              end else if (sample_code[1] == TOP_CODE) range_error <= 1'b1;
            end
          end
        end

        CENTRE: begin
          if (!drop && !stop_request && centre_full && state_next == CENTRE) coarse_code <= coarse_code - 6'd1;
          if (!drop && state_next == VDL) begin
            histogram <= '0;
            done <= 1'b0;
          end
        end

        VDL: begin
          if (cal_start) begin
            histogram <= '0;
            done <= 1'b0;
          end else if (cal_busy) begin
            // the dither spreads each code's samples over eight offsets within a bin, because a modulation
            // commensurate with the reference leaves each code only a few distinct periods
            if (!drop && !stop_request) begin
              coarse_code <= cal_finish ? cal_base : cal_base - {5'b0, lfsr[0]};
              if (!cal_finish) dither <= lfsr[3:1];
            end
          end else if (!drop && !stop_request && usable && !clear_request) begin
            if (!hold && ones == 5'd16 && coarse_code != TOP_CODE) begin
              coarse_code <= coarse_code + 6'd1;
              histogram <= '0;
              done <= 1'b0;
            end else if (!hold && ones == 5'd0 && coarse_code != '0) begin
              coarse_code <= coarse_code - 6'd1;
              histogram <= '0;
              done <= 1'b0;
            end else if (!done) begin
              // every bin stops together once one of them is full
              histogram[ones] <= histogram[ones] + 12'd1;
              if (histogram[ones] == BIN_FULL - 12'd1) done <= 1'b1;
            end
          end
        end

        default: ;
      endcase
    end
  end

  assign recentre = usable && !hold && !clear_request &&
                    ((ones == 5'd16 && coarse_code != TOP_CODE) || (ones == 5'd0 && coarse_code != '0));

  // next state and flush of samples taken at an old code
  always_comb begin
    state_next = state;
    flush = 1'b0;
    case (state)
      IDLE: if (run_request && locked && !restart) state_next = DLL;

      DLL: begin
        if (drop || stop_request) state_next = IDLE;
        else if (usable && !hit_first) begin
          if (first_sample) state_next = IDLE;
          else state_next = CENTRE;
          flush = 1'b1;
        end else if (usable && sample_code_last == TOP_CODE) state_next = IDLE;
      end

      CENTRE: begin
        if (drop || stop_request) state_next = IDLE;
        else if (centre_full) begin
          if (centre_sum + 9'(ones) >= CENTRE_SUM || coarse_code == '0) state_next = VDL;
          flush = 1'b1;
        end
      end

      VDL: begin
        if (drop || stop_request) state_next = IDLE;
        else if (cal_busy) flush = cal_finish;
        else if (!cal_start && recentre) flush = 1'b1;
      end

      default: state_next = IDLE;
    endcase
  end

endmodule
