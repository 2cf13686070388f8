.subckt monitor clk ext sel_ext arm clear c5 c4 c3 c2 c1 c0 d2 d1 d0 retime_clk
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss params: wire=1

Xgate clk ext sel_ext arm clear start stop vdd vss mon_gate
Xdither start stop d2 d1 d0 vdd vss mon_dither
Xcoarse start stop c5 c4 c3 c2 c1 c0 start_d stop_d vdd vss coarse_line
Xvernier start_d stop_d h0 h1 h2 h3 h4 h5 h6 h7 h8 h9 h10 h11 h12 h13 h14 h15 vdd vss vernier wire={wire}
Xretime h0 h1 h2 h3 h4 h5 h6 h7 h8 h9 h10 h11 h12 h13 h14 h15 retime_clk
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss retime

* wire load
Cw_start start vss {0.15f*cap_scale}
Cw_stop stop vss {0.15f*cap_scale}
* the line inputs count as vernier line nets, so they follow the wire variant
Cw_start_d start_d vss {0.15f*cap_scale*wire}
Cw_stop_d stop_d vss {0.15f*cap_scale*wire}
Cw_h0 h0 vss {0.15f*cap_scale}
Cw_h1 h1 vss {0.15f*cap_scale}
Cw_h2 h2 vss {0.15f*cap_scale}
Cw_h3 h3 vss {0.15f*cap_scale}
Cw_h4 h4 vss {0.15f*cap_scale}
Cw_h5 h5 vss {0.15f*cap_scale}
Cw_h6 h6 vss {0.15f*cap_scale}
Cw_h7 h7 vss {0.15f*cap_scale}
Cw_h8 h8 vss {0.15f*cap_scale}
Cw_h9 h9 vss {0.15f*cap_scale}
Cw_h10 h10 vss {0.15f*cap_scale}
Cw_h11 h11 vss {0.15f*cap_scale}
Cw_h12 h12 vss {0.15f*cap_scale}
Cw_h13 h13 vss {0.15f*cap_scale}
Cw_h14 h14 vss {0.15f*cap_scale}
Cw_h15 h15 vss {0.15f*cap_scale}
.ends monitor
