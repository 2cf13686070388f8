`timescale 1fs/1fs

module rnm_lpf_tb;

  real current = 0.0;
  logic preset = 1'b0;
  real vc, vctrl;
  real pump = 5e-6;
  real width = 200e-9;

  lpf_model u_lpf (.current(current), .preset(preset), .locked(1'b0), .vc(vc), .vctrl(vctrl));

  initial begin
    void'($value$plusargs("pump=%f", pump));
    #1_000_000;
    current = pump;
    #(width * 1e15);
    $display("vc_pumping_v = %.9f", vc);
    $display("c1_pumping_v = %.9f", u_lpf.x[0]);
    current = 0.0;
    #2_000_000_000;
    $display("vc_v = %.9f", vc);
    $display("vctrl_v = %.9f", vctrl);
    $display("c1_v = %.9f", u_lpf.x[0]);
    preset = 1'b1;
    #1_000_000_000;
    $display("held_vc_v = %.9f", vc);
    $display("held_c1_v = %.9f", u_lpf.x[0]);
    $finish;
  end

endmodule
