module sequencer (
  input  logic ref_clk,
  input  logic reset_n,
  input  logic restart,
  input  logic search_done,
  input  logic search_failed,
  input  logic lock_declared,
  input  logic lock_lost,
  output logic preset,
  output logic floor_settle,
  output logic search_start,
  output logic loop_closed,
  output logic locked,
  output logic fail,
  output logic [2:0] state_code
);

  localparam int PRESET_CYCLES = 50;
  localparam int FLOOR_SETTLE_CYCLES = 40;
  localparam int LOCK_TIMEOUT_CYCLES = 500;
  localparam int STABLE_CYCLES = 500;

  typedef enum logic [2:0] {
    PRESET,
    SEARCH,
    LOCK_WAIT,
    LOCKED,
    FAILED
  } state_t;

  state_t state;
  logic [8:0] timer;
  logic retry_used;
  logic failure;

  assign state_code = state;

  always_comb begin
    failure = 1'b0;
    case (state)
      SEARCH: failure = search_done && search_failed;
      LOCK_WAIT: failure = !lock_declared && timer == '0;
      // a lock that is lost before it has held for 2 us counts as a failed attempt
      LOCKED: failure = lock_lost && timer != '0;
      default: failure = 1'b0;
    endcase
  end

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= PRESET;
      timer <= 9'(PRESET_CYCLES - 1);
      retry_used <= 1'b0;
      preset <= 1'b1;
      floor_settle <= 1'b1;
      search_start <= 1'b0;
      loop_closed <= 1'b0;
      locked <= 1'b0;
      fail <= 1'b0;
    end else begin
      search_start <= 1'b0;

      if (restart) begin
        state <= PRESET;
        timer <= 9'(PRESET_CYCLES - 1);
        retry_used <= 1'b0;
        preset <= 1'b1;
        floor_settle <= 1'b1;
        loop_closed <= 1'b0;
        locked <= 1'b0;
        fail <= 1'b0;
      end else if (failure) begin
        retry_used <= 1'b1;
        preset <= 1'b1;
        loop_closed <= 1'b0;
        locked <= 1'b0;
        if (retry_used) begin
          state <= FAILED;
          fail <= 1'b1;
        end else begin
          state <= PRESET;
          timer <= 9'(PRESET_CYCLES - 1);
          floor_settle <= 1'b1;
        end
      end else begin
        case (state)
          PRESET: begin
            if (timer == 9'(PRESET_CYCLES - FLOOR_SETTLE_CYCLES)) floor_settle <= 1'b0;
            if (timer == '0) begin
              state <= SEARCH;
              search_start <= 1'b1;
            end else timer <= timer - 9'd1;
          end

          SEARCH: begin
            if (search_done) begin
              state <= LOCK_WAIT;
              timer <= 9'(LOCK_TIMEOUT_CYCLES - 1);
              preset <= 1'b0;
              loop_closed <= 1'b1;
            end
          end

          LOCK_WAIT: begin
            timer <= timer - 9'd1;
            if (lock_declared) begin
              state <= LOCKED;
              timer <= 9'(STABLE_CYCLES - 1);
              locked <= 1'b1;
            end
          end

          LOCKED: begin
            if (timer != '0) timer <= timer - 9'd1;
            else retry_used <= 1'b0;

            if (lock_lost) begin
              state <= PRESET;
              timer <= 9'(PRESET_CYCLES - 1);
              preset <= 1'b1;
              floor_settle <= 1'b1;
              loop_closed <= 1'b0;
              locked <= 1'b0;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
