.subckt div2 clk q qb vdd vss

* input latch, transparent while clk is low
Np1 s1 d vdd vdd pmos_lvt nfin=2 l=21n ; two fins in series must charge a before clk rises at ss
Np2 a clk s1 vdd pmos_lvt nfin=2 l=21n
Nn1 a d vss vss nmos_lvt nfin=1 l=21n

* precharged stage, evaluates on the rising edge
Np3 b clk vdd vdd pmos_lvt nfin=1 l=21n ; precharge has the whole low phase
Nn2 b a s2 vss nmos_lvt nfin=2 l=21n ; fast discharge keeps the stage-3 glitch short
Nn3 s2 clk vss vss nmos_lvt nfin=2 l=21n

* output stage, d is the inverted state
Np4 d b vdd vdd pmos_lvt nfin=2 l=21n
Nn4 d clk s3 vss nmos_lvt nfin=2 l=21n
Nn5 s3 b vss vss nmos_lvt nfin=2 l=21n

* output buffers
Np6 qb d vdd vdd pmos_lvt nfin=1 l=21n ; light load on the dynamic node
Nn6 qb d vss vss nmos_lvt nfin=1 l=21n
Np7 q qb vdd vdd pmos_lvt nfin=2 l=21n ; drives the counter clock buffer
Nn7 q qb vss vss nmos_lvt nfin=2 l=21n

Cw_s1 s1 vss {0.15f*cap_scale}
Cw_a a vss {0.15f*cap_scale}
Cw_b b vss {0.15f*cap_scale}
Cw_s2 s2 vss {0.15f*cap_scale}
Cw_d d vss {0.15f*cap_scale}
Cw_s3 s3 vss {0.15f*cap_scale}
.ends div2
