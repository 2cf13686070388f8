.subckt skovel ref refb band3 band2 band1 band0 icp3 icp2 icp1 icp0 m3 m2 m1 m0 preset presetb settle
+ ext sel_ext arm clear c5 c4 c3 c2 c1 c0 d2 d1 d0
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 out fb vctrl vdd vss params: wire=1

Xloop ref band3 band2 band1 band0 icp3 icp2 icp1 icp0 m3 m2 m1 m0 preset presetb settle out fb vctrl mon vdd vss
+ skovel_loop wire={wire}
Xmonitor mon ext sel_ext arm clear c5 c4 c3 c2 c1 c0 d2 d1 d0 refb
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss monitor wire={wire}

* wire load
Cw_mon mon vss {0.15f*cap_scale}
.ends skovel
