`timescale 1fs/1fs

module coarse_line_model (
  input  logic       start,
  input  logic       stop,
  input  logic [5:0] code,
  output logic       start_d,
  output logic       stop_d
);

  // the six bypassed multiplexers that both paths share
  localparam real PATH = 30e-12;

  real unit, offset;

  initial begin
    start_d = 1'b0;
    stop_d = 1'b0;
    unit = rnm::positive("coarse_unit_s");
    offset = rnm::param("coarse_offset_s");
    if (offset * offset >= PATH * PATH / 4.0) $fatal(1, "coarse_line_model: coarse_offset_s %g s is too large", offset);
  end

  // one assignment for each edge, as in buf_model
  always @(posedge start) begin
    if ($isunknown(code)) $fatal(1, "coarse_line_model: code is unknown at %0t", $realtime);
    start_d <= #(rnm::delay(PATH + offset + code * unit)) 1'b1;
  end

  always @(negedge start) start_d <= #(rnm::delay(PATH + offset + code * unit)) 1'b0;

  always @(posedge stop) stop_d <= #(rnm::delay(PATH)) 1'b1;

  always @(negedge stop) stop_d <= #(rnm::delay(PATH)) 1'b0;

endmodule
