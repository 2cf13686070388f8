`timescale 1fs/1fs

// each fb edge moves by a uniform draw in +-jitter_s from a generator seeded by SEED
module divm_model #(
  parameter int unsigned SEED = 1
) (
  input  logic       clk,
  input  logic [3:0] m,
  input  real        jitter_s,
  output logic       fb
);

  int unsigned seed = (SEED == 0) ? 1 : SEED;

  real delay;
  int state = 0;
  logic level = 1'b0;

  // xorshift, so Icarus and Verilator draw the same sequence
  function real draw();
    seed ^= seed << 13;
    seed ^= seed >> 17;
    seed ^= seed << 5;
    return 2.0 * (real'(seed) / 4294967296.0) - 1.0;
  endfunction

  initial begin
    fb = 1'b0;
    delay = rnm::positive("div_delay_s");
  end

  // the count runs down from M and reloads in state 1, so fb is low for three states and rises on the reload
  always @(posedge clk) begin
    if (state <= 1) begin
      if ($isunknown(m) || m < 4'd6 || m > 4'd10)
        $fatal(1, "divm_model: M = %0d is outside 6 .. 10 at %0t", m, $realtime);
      state = m;
    end else begin
      state = state - 1;
    end
    level = (state > 3);
  end

  // one assignment for each edge, as in buf_model
  always @(posedge level) fb <= #(rnm::delay(edge_delay())) 1'b1;

  always @(negedge level) fb <= #(rnm::delay(edge_delay())) 1'b0;

  function real edge_delay();
    if (jitter_s >= delay) $fatal(1, "divm_model: fb jitter %g s is not below the delay %g s", jitter_s, delay);
    return (jitter_s > 0.0) ? delay + jitter_s * draw() : delay;
  endfunction

endmodule
