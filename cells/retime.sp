.subckt retime_flop d clk clkb q vdd vss

* master, transparent while clk is low
Nn1 master clkb d vss nmos_rvt nfin=1 l=21n ; h is static, so a minimum gate is enough
Np1 master clk d vdd pmos_rvt nfin=1 l=21n
Nn2 master_b master vss vss nmos_rvt nfin=1 l=21n
Np2 master_b master vdd vdd pmos_rvt nfin=1 l=21n
Nn3 master master_b hold_n1 vss nmos_rvt nfin=1 l=21n ; clocked keepers, so they never fight the gates
Nn4 hold_n1 clk vss vss nmos_rvt nfin=1 l=21n
Np3 master master_b hold_p1 vdd pmos_rvt nfin=1 l=21n
Np4 hold_p1 clkb vdd vdd pmos_rvt nfin=1 l=21n

* slave, transparent while clk is high
Nn5 slave clk master_b vss nmos_rvt nfin=1 l=21n
Np5 slave clkb master_b vdd pmos_rvt nfin=1 l=21n
Nn6 q slave vss vss nmos_rvt nfin=2 l=21n ; q drives the logic input and its wire
Np6 q slave vdd vdd pmos_rvt nfin=2 l=21n
Nn7 slave q hold_n2 vss nmos_rvt nfin=1 l=21n
Nn8 hold_n2 clkb vss vss nmos_rvt nfin=1 l=21n
Np7 slave q hold_p2 vdd pmos_rvt nfin=1 l=21n
Np8 hold_p2 clk vdd vdd pmos_rvt nfin=1 l=21n

Cw_master master vss {0.15f*cap_scale}
Cw_master_b master_b vss {0.15f*cap_scale}
Cw_slave slave vss {0.15f*cap_scale}
Cw_hold_n1 hold_n1 vss {0.15f*cap_scale}
Cw_hold_p1 hold_p1 vss {0.15f*cap_scale}
Cw_hold_n2 hold_n2 vss {0.15f*cap_scale}
Cw_hold_p2 hold_p2 vss {0.15f*cap_scale}
.ends retime_flop

.subckt retime h0 h1 h2 h3 h4 h5 h6 h7 h8 h9 h10 h11 h12 h13 h14 h15 clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss

* local clock phases
Nn1 clk_b clk vss vss nmos_rvt nfin=4 l=21n ; each phase drives 64 gate fins
Np1 clk_b clk vdd vdd pmos_rvt nfin=4 l=21n
Nn2 clk_local clk_b vss vss nmos_rvt nfin=4 l=21n
Np2 clk_local clk_b vdd vdd pmos_rvt nfin=4 l=21n

Xflop0 h0 clk_local clk_b q0 vdd vss retime_flop
Xflop1 h1 clk_local clk_b q1 vdd vss retime_flop
Xflop2 h2 clk_local clk_b q2 vdd vss retime_flop
Xflop3 h3 clk_local clk_b q3 vdd vss retime_flop
Xflop4 h4 clk_local clk_b q4 vdd vss retime_flop
Xflop5 h5 clk_local clk_b q5 vdd vss retime_flop
Xflop6 h6 clk_local clk_b q6 vdd vss retime_flop
Xflop7 h7 clk_local clk_b q7 vdd vss retime_flop
Xflop8 h8 clk_local clk_b q8 vdd vss retime_flop
Xflop9 h9 clk_local clk_b q9 vdd vss retime_flop
Xflop10 h10 clk_local clk_b q10 vdd vss retime_flop
Xflop11 h11 clk_local clk_b q11 vdd vss retime_flop
Xflop12 h12 clk_local clk_b q12 vdd vss retime_flop
Xflop13 h13 clk_local clk_b q13 vdd vss retime_flop
Xflop14 h14 clk_local clk_b q14 vdd vss retime_flop
Xflop15 h15 clk_local clk_b q15 vdd vss retime_flop

Cw_clk_b clk_b vss {0.15f*cap_scale}
Cw_clk_local clk_local vss {0.15f*cap_scale}
.ends retime
