module lock_detect (
  input  logic ref_clk,
  input  logic reset_n,
  input  logic fb_reset_n,
  input  logic fb,
  input  logic enable,
  output logic [3:0] edges,
  output logic locked,
  output logic lost
);

  localparam int WINDOW = 32;
  localparam int GOOD_WINDOWS = 3;

  logic [3:0] gray;
  logic [3:0] gray_first;
  logic [3:0] gray_second;
  logic sample_clock;
  logic [3:0] binary;
  logic [3:0] binary_last;

  // fb only clocks the gray counter
  gray_counter counter (
    .clock(fb),
    .reset_n(fb_reset_n),
    .gray(gray)
  );

  // the counter is sampled on the falling reference edge, 2 ns away from the aligned edges in lock, and the
  // flow times the path into the first stage as a half-cycle path
  assign sample_clock = ~ref_clk;

  sync_flop first_stage (
    .clock(sample_clock),
    .reset_n(reset_n),
    .d(gray),
    .q(gray_first)
  );

  sync_flop second_stage (
    .clock(sample_clock),
    .reset_n(reset_n),
    .d(gray_first),
    .q(gray_second)
  );

  // edges per reference cycle
  assign binary = {gray_second[3], gray_second[3] ^ gray_second[2], ^gray_second[3:1], ^gray_second};

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      binary_last <= '0;
      edges <= '0;
    end else begin
      binary_last <= binary;
      edges <= binary - binary_last;
    end
  end

  // windows and running total
  logic [4:0] cycle;
  logic [5:0] window_count;
  logic [6:0] window_next;
  logic window_end;
  logic window_good;
  logic [1:0] good_run;
  logic bad_run;
  logic signed [5:0] total;
  logic signed [5:0] total_next;

  assign window_next = {1'b0, window_count} + {3'b0, edges};
  assign window_end = cycle == 5'(WINDOW - 1);
  assign window_good = window_next == 7'(WINDOW);
  assign total_next = total + $signed({2'b0, edges}) - 6'sd1;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      cycle <= '0;
      window_count <= '0;
      good_run <= '0;
      bad_run <= 1'b0;
      total <= '0;
      locked <= 1'b0;
      lost <= 1'b0;
    end else if (!enable) begin
      cycle <= '0;
      window_count <= '0;
      good_run <= '0;
      bad_run <= 1'b0;
      total <= '0;
      locked <= 1'b0;
      lost <= 1'b0;
    end else begin
      cycle <= cycle + 5'd1;
      lost <= 1'b0;

      if (window_end) window_count <= '0;
      else if (window_next[6]) window_count <= '1;
      else window_count <= window_next[5:0];

      if (!locked) begin
        total <= '0;
        if (window_end) begin
          if (!window_good) good_run <= '0;
          else if (good_run == 2'(GOOD_WINDOWS - 1)) begin
            good_run <= '0;
            locked <= 1'b1;
          end else good_run <= good_run + 2'd1;
        end
      end else begin
        total <= total_next;

        // a slow error shows single bad windows between good ones, so the running total catches it
        if (total_next >= 6'sd2 || total_next <= -6'sd2 || (window_end && !window_good && bad_run)) begin
          locked <= 1'b0;
          lost <= 1'b1;
          bad_run <= 1'b0;
          total <= '0;
        end else if (window_end) bad_run <= !window_good;
      end
    end
  end

endmodule
