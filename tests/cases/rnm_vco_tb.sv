`timescale 1fs/1fs

module rnm_vco_tb;

  real vctrl = 0.3125;
  logic [3:0] band = 4'd5;
  logic ready = 1'b1;
  real scale = 1.0;
  real pin = 0.0;
  real drift = 0.0;
  logic floor_settle = 1'b0;
  real floor_high = 0.0;
  string edge_file;
  int edge_handle = 0;
  logic out;
  int edges = 0;
  real first, last;

  vco_model u_vco (
    .vctrl(vctrl), .band(band), .bias_ready(ready), .floor_settle(floor_settle), .freq_scale(scale), .pin_hz(pin),
    .drift_hz_per_s(drift), .drift_start_s(0.0), .table_shift_v(0.0), .out(out)
  );

  always @(posedge out) begin
    if (edge_handle != 0) $fdisplay(edge_handle, "%.3f", $realtime);
    edges++;
    if (edges == 10) first = $realtime;
    last = $realtime;
  end

  initial begin
    if ($test$plusargs("band_unknown")) band = 4'bx0x1;
    if (!$value$plusargs("scale=%f", scale)) scale = 1.0;
    if (!$value$plusargs("pin=%f", pin)) pin = 0.0;
    if (!$value$plusargs("drift=%f", drift)) drift = 0.0;
    if (!$value$plusargs("vctrl=%f", vctrl)) vctrl = 0.3125;
    if ($value$plusargs("edge_file=%s", edge_file)) edge_handle = $fopen(edge_file, "w");

    // floor_settle high from 1 ps to +floor_high_s
    if ($value$plusargs("floor_high_s=%f", floor_high)) begin
      #1_000 floor_settle = 1'b1;
      #(floor_high * 1e15 - 1_000) floor_settle = 1'b0;
    end
    #(400_000_000 - $realtime);
    if (edge_handle != 0) $fclose(edge_handle);
    $display("frequency_hz = %.9e", (edges - 10) / ((last - first) * 1e-15));
    $finish;
  end

endmodule
