`timescale 1fs/1fs

module vernier_model (
  input  logic        start_d,
  input  logic        stop_d,
  output logic [15:0] hit
);

  real step, offset;
  real start_time = 0.0;
  bit start_seen = 0;
  real interval;

  initial begin
    hit = 16'h0000;
    step = rnm::positive("vernier_step_s");
    offset = rnm::param("vernier_offset_s");
  end

  // edge events only, since Verilator runs a block on a bare level list as combinational logic
  always @(posedge start_d) begin
    start_seen = 1;
    start_time = $realtime * rnm::FEMTO;
  end

  always @(negedge start_d) start_seen = 0;

  // cell i reads one when start leads stop by more than offset + i steps, so hit is a thermometer of P - D
  always @(posedge stop_d) begin
    interval = start_seen ? $realtime * rnm::FEMTO - start_time : -1.0;
    for (int i = 0; i < 16; i++) hit[i] <= (interval > offset + i * step);
  end

endmodule
