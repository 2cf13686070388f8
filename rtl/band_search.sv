module band_search (
  input  logic ref_clk,
  input  logic reset_n,
  input  logic start,
  input  logic cancel,
  input  logic [3:0] edges,
  output logic [3:0] band,
  output logic done,
  output logic failed
);

  localparam int SETTLE_CYCLES = 8;
  localparam int COUNT_CYCLES = 64;
  localparam int TARGET = 64;
  // the limits are the end bands' reach from the preset: a count up to 74 needs at most 14.7 % less, and band 0
  // reaches 20 % below the preset at ff and tt; a count down to 58 needs at most 10.3 % more, and band 15 reaches
  // 10.4 % above it at ss. A kept band that still cannot reach ends at the lock time-out, so the limits lean to
  // acceptance; a symmetric limit of 4 failed a lockable band 0 at ff.
  localparam int FAST_LIMIT = 10;
  localparam int SLOW_LIMIT = 6;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    COUNT,
    DECIDE,
    CHOOSE
  } state_t;

  state_t state;
  logic [5:0] timer;
  logic [7:0] count;
  logic [8:0] count_next;
  logic [1:0] bit_index;
  logic final_step;
  logic [3:0] lower_band;
  logic [7:0] lower_count;
  logic lower_valid;
  logic [7:0] upper_count;
  logic upper_valid;

  assign count_next = {1'b0, count} + {5'b0, edges};

  function automatic logic [7:0] distance(input logic [7:0] value);
    return value >= 8'(TARGET) ? value - 8'(TARGET) : 8'(TARGET) - value;
  endfunction

  logic [7:0] lower_error;
  logic [7:0] upper_error;
  logic pick_upper;
  logic [7:0] chosen_count;

  assign lower_error = distance(lower_count);
  assign upper_error = distance(upper_count);
  assign pick_upper = upper_valid && (!lower_valid || upper_error < lower_error);
  assign chosen_count = pick_upper ? upper_count : lower_count;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= IDLE;
      band <= 4'b1000;
      timer <= '0;
      count <= '0;
      bit_index <= 2'd3;
      final_step <= 1'b0;
      lower_band <= '0;
      lower_count <= '0;
      lower_valid <= 1'b0;
      upper_count <= '0;
      upper_valid <= 1'b0;
      done <= 1'b0;
      failed <= 1'b0;
    end else if (cancel) begin
      // a write of M changes the ratio under the counts, so a search in progress is dropped
      state <= IDLE;
      done <= 1'b0;
    end else begin
      done <= 1'b0;

      case (state)
        IDLE: begin
          if (start) begin
            state <= SETTLE;
            band <= 4'b1000;
            bit_index <= 2'd3;
            final_step <= 1'b0;
            lower_valid <= 1'b0;
            upper_valid <= 1'b0;
            timer <= 6'(SETTLE_CYCLES - 1);
            failed <= 1'b0;
          end
        end

        SETTLE: begin
          if (timer == '0) begin
            state <= COUNT;
            timer <= 6'(COUNT_CYCLES - 1);
            count <= '0;
          end else timer <= timer - 6'd1;
        end

        COUNT: begin
          count <= count_next[8] ? 8'hff : count_next[7:0];
          if (timer == '0) state <= DECIDE;
          else timer <= timer - 6'd1;
        end

        DECIDE: begin
          if (!final_step) begin
            // binary step: keep the bit while the band counts below the target
            if (count < 8'(TARGET)) begin
              lower_count <= count;
              lower_valid <= 1'b1;
            end else begin
              band[bit_index] <= 1'b0;
              if (bit_index == 2'd0) begin
                upper_count <= count;
                upper_valid <= 1'b1;
              end
            end

            if (bit_index != 2'd0) begin
              bit_index <= bit_index - 2'd1;
              band[bit_index - 2'd1] <= 1'b1;
              state <= SETTLE;
              timer <= 6'(SETTLE_CYCLES - 1);
            end else begin
              // with b known, count whichever of b and b + 1 has no count yet
              final_step <= 1'b1;
              lower_band <= {band[3:1], count < 8'(TARGET)};
              if (count < 8'(TARGET) && band != 4'd15) begin
                band <= band + 4'd1;
                state <= SETTLE;
                timer <= 6'(SETTLE_CYCLES - 1);
              end else if (count >= 8'(TARGET) && !lower_valid) begin
                state <= SETTLE;
                timer <= 6'(SETTLE_CYCLES - 1);
              end else state <= CHOOSE;
            end
          end else begin
            if (band == lower_band) begin
              lower_count <= count;
              lower_valid <= 1'b1;
            end else begin
              upper_count <= count;
              upper_valid <= 1'b1;
            end
            state <= CHOOSE;
          end
        end

        CHOOSE: begin
          band <= pick_upper ? lower_band + 4'd1 : lower_band;
          failed <= chosen_count > 8'(TARGET + FAST_LIMIT) || chosen_count < 8'(TARGET - SLOW_LIMIT);
          done <= 1'b1;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
