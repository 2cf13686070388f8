.subckt vernier_sense clk d db q vdd vss

* strongarm latch, precharged while clk is low
Nn1 tail clk vss vss nmos_lvt nfin=2 l=21n ; fast regeneration keeps the aperture short
Nn2 a d tail vss nmos_lvt nfin=2 l=21n ; two fins halve the input offset of one fin
Nn3 b db tail vss nmos_lvt nfin=2 l=21n
Nn4 outa outb a vss nmos_lvt nfin=1 l=21n
Nn5 outb outa b vss nmos_lvt nfin=1 l=21n
Np1 outa outb vdd vdd pmos_lvt nfin=1 l=21n
Np2 outb outa vdd vdd pmos_lvt nfin=1 l=21n
Np3 outa clk vdd vdd pmos_lvt nfin=1 l=21n
Np4 outb clk vdd vdd pmos_lvt nfin=1 l=21n
Np5 a clk vdd vdd pmos_lvt nfin=1 l=21n ; precharged a and b leave no memory of the last decision
Np6 b clk vdd vdd pmos_lvt nfin=1 l=21n

* inverters put the same load on outa and outb whatever the latch holds, so the last decision does not move the
* threshold
Np7 ia outa vdd vdd pmos_lvt nfin=1 l=21n ; minimum gate, the only load on outa
Nn6 ia outa vss vss nmos_lvt nfin=1 l=21n
Np8 ib outb vdd vdd pmos_lvt nfin=1 l=21n ; minimum gate, the only load on outb
Nn7 ib outb vss vss nmos_lvt nfin=1 l=21n

* nor sr latch holds q while the latch precharges
Np9 pa qb vdd vdd pmos_lvt nfin=1 l=21n ; q = nor(ib, qb), timing is set by the retime edge ns later
Np10 q ib pa vdd pmos_lvt nfin=1 l=21n
Nn8 q ib vss vss nmos_lvt nfin=1 l=21n
Nn9 q qb vss vss nmos_lvt nfin=1 l=21n
Np11 pb q vdd vdd pmos_lvt nfin=1 l=21n ; qb = nor(ia, q)
Np12 qb ia pb vdd pmos_lvt nfin=1 l=21n
Nn10 qb ia vss vss nmos_lvt nfin=1 l=21n
Nn11 qb q vss vss nmos_lvt nfin=1 l=21n

Cw_tail tail vss {0.15f*cap_scale}
Cw_a a vss {0.15f*cap_scale}
Cw_b b vss {0.15f*cap_scale}
Cw_outa outa vss {0.15f*cap_scale}
Cw_outb outb vss {0.15f*cap_scale}
Cw_ia ia vss {0.15f*cap_scale}
Cw_ib ib vss {0.15f*cap_scale}
Cw_pa pa vss {0.15f*cap_scale}
Cw_pb pb vss {0.15f*cap_scale}
Cw_qb qb vss {0.15f*cap_scale}
.ends vernier_sense

.subckt vernier_cell start_in stop_in start_out stop_out hit vdd vss params: wire=1

* slow element
Nn1 start_mid start_in vss vss nmos_lvt nfin=2 l=21n ; same inverter pair as the fast element
Np1 start_mid start_in vdd vdd pmos_lvt nfin=2 l=21n
Nn2 start_out start_mid vss vss nmos_lvt nfin=2 l=21n
Np2 start_out start_mid vdd vdd pmos_lvt nfin=2 l=21n

* extra gate load sets the step
Nn3 load_mid start_mid vss vss nmos_lvt nfin=2 l=21n
Np3 load_mid start_mid vdd vdd pmos_lvt nfin=2 l=21n
Nn4 load_out start_out vss vss nmos_lvt nfin=3 l=21n
Np4 load_out start_out vdd vdd pmos_lvt nfin=3 l=21n

* fast element
Nn5 stop_mid stop_in vss vss nmos_lvt nfin=2 l=21n
Np5 stop_mid stop_in vdd vdd pmos_lvt nfin=2 l=21n
Nn6 stop_out stop_mid vss vss nmos_lvt nfin=2 l=21n
Np6 stop_out stop_mid vdd vdd pmos_lvt nfin=2 l=21n

* sense flop on the input taps, with the complement of the start tap from the first stage
Xsense stop_in start_in start_mid hit vdd vss vernier_sense

Cw_start_mid start_mid vss {0.15f*cap_scale*wire}
Cw_start_out start_out vss {0.15f*cap_scale*wire}
Cw_stop_mid stop_mid vss {0.15f*cap_scale*wire}
Cw_stop_out stop_out vss {0.15f*cap_scale*wire}
Cw_load_mid load_mid vss {0.15f*cap_scale}
Cw_load_out load_out vss {0.15f*cap_scale}
.ends vernier_cell

.subckt vernier start_d stop_d h0 h1 h2 h3 h4 h5 h6 h7 h8 h9 h10 h11 h12 h13 h14 h15 vdd vss params: wire=1

Xcell0 start_d stop_d start0 stop0 h0 vdd vss vernier_cell wire={wire}
Xcell1 start0 stop0 start1 stop1 h1 vdd vss vernier_cell wire={wire}
Xcell2 start1 stop1 start2 stop2 h2 vdd vss vernier_cell wire={wire}
Xcell3 start2 stop2 start3 stop3 h3 vdd vss vernier_cell wire={wire}
Xcell4 start3 stop3 start4 stop4 h4 vdd vss vernier_cell wire={wire}
Xcell5 start4 stop4 start5 stop5 h5 vdd vss vernier_cell wire={wire}
Xcell6 start5 stop5 start6 stop6 h6 vdd vss vernier_cell wire={wire}
Xcell7 start6 stop6 start7 stop7 h7 vdd vss vernier_cell wire={wire}
Xcell8 start7 stop7 start8 stop8 h8 vdd vss vernier_cell wire={wire}
Xcell9 start8 stop8 start9 stop9 h9 vdd vss vernier_cell wire={wire}
Xcell10 start9 stop9 start10 stop10 h10 vdd vss vernier_cell wire={wire}
Xcell11 start10 stop10 start11 stop11 h11 vdd vss vernier_cell wire={wire}
Xcell12 start11 stop11 start12 stop12 h12 vdd vss vernier_cell wire={wire}
Xcell13 start12 stop12 start13 stop13 h13 vdd vss vernier_cell wire={wire}
Xcell14 start13 stop13 start14 stop14 h14 vdd vss vernier_cell wire={wire}
Xcell15 start14 stop14 end_start end_stop h15 vdd vss vernier_cell wire={wire}
.ends vernier
