.subckt buf p1 p2 p3 out div mon vdd vss

* first stage, equal on every ring node
Nn1 x1 p1 vss vss nmos_lvt nfin=4 ; strong nmos puts the trip point inside the 0.45 V ring swing
Np1 x1 p1 vdd vdd pmos_lvt nfin=2
Nn2 x2 p2 vss vss nmos_lvt nfin=4
Np2 x2 p2 vdd vdd pmos_lvt nfin=2
Nn3 x3 p3 vss vss nmos_lvt nfin=4
Np3 x3 p3 vdd vdd pmos_lvt nfin=2

* output chain, taper about 3 into 20 fF
Nn4 y1 x1 vss vss nmos_lvt nfin=2
Np4 y1 x1 vdd vdd pmos_lvt nfin=3
Nn5 y2 y1 vss vss nmos_lvt nfin=6
Np5 y2 y1 vdd vdd pmos_lvt nfin=7
Nn6 out y2 vss vss nmos_lvt nfin=16 ; about 10 ps edges into 20 fF
Np6 out y2 vdd vdd pmos_lvt nfin=20

* divider and monitor taps
Nn7 div x2 vss vss nmos_lvt nfin=2 ; about 1 fF of load each
Np7 div x2 vdd vdd pmos_lvt nfin=3
Nn8 mon x3 vss vss nmos_lvt nfin=2
Np8 mon x3 vdd vdd pmos_lvt nfin=3

* wire load
Cw_x1 x1 vss {0.15f*cap_scale}
Cw_x2 x2 vss {0.15f*cap_scale}
Cw_x3 x3 vss {0.15f*cap_scale}
Cw_y1 y1 vss {0.15f*cap_scale}
Cw_y2 y2 vss {0.15f*cap_scale}
.ends buf
