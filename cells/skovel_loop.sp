.subckt skovel_loop ref band3 band2 band1 band0 icp3 icp2 icp1 icp0 m3 m2 m1 m0 preset presetb settle
+ out fb vctrl mon vdd vss params: wire=1

Xbias pbias nbias vdd vss bias
Xpfd ref fb up upb dn dnb vdd vss pfd
Xcp up upb dn dnb icp3 icp2 icp1 icp0 vc nbias pbias vdd vss cp
Xlpf vc vctrl preset presetb vdd vss lpf
Xvco vctrl band3 band2 band1 band0 pbias settle p1 p2 p3 vdd vss vco wire={wire}
Xbuf p1 p2 p3 out div mon vdd vss buf
Xdiv2 div clk2 clk2b vdd vss div2
Xdivm clk2 m3 m2 m1 m0 fb vdd vss divm

* wire load
Cw_pbias pbias vss {0.15f*cap_scale}
Cw_nbias nbias vss {0.15f*cap_scale}
Cw_up up vss {0.15f*cap_scale}
Cw_upb upb vss {0.15f*cap_scale}
Cw_dn dn vss {0.15f*cap_scale}
Cw_dnb dnb vss {0.15f*cap_scale}
Cw_vc vc vss {0.15f*cap_scale}
Cw_settle settle vss {0.15f*cap_scale}
Cw_div div vss {0.15f*cap_scale}
Cw_clk2 clk2 vss {0.15f*cap_scale}
Cw_clk2b clk2b vss {0.15f*cap_scale}
.ends skovel_loop
