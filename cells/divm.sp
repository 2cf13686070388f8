.subckt divm clk m3 m2 m1 m0 fb vdd vss

* clock buffer
Nck1p clkn clk vdd vdd pmos_lvt nfin=2 l=21n ; small load on the prescaler output
Nck1n clkn clk vss vss nmos_lvt nfin=2 l=21n
Nck2p clkp clkn vdd vdd pmos_lvt nfin=4 l=21n ; about 20 clock gates
Nck2n clkp clkn vss vss nmos_lvt nfin=4 l=21n

* state flops, TSPC, each stores the inverse of its input
Ns0p1 p0 d0 vdd vdd pmos_lvt nfin=1 l=21n ; one fin throughout, 3 GHz at ss has ample slack
Ns0p2 a0 clkp p0 vdd pmos_lvt nfin=1 l=21n
Ns0n1 a0 d0 vss vss nmos_lvt nfin=1 l=21n
Ns0p3 b0 clkp vdd vdd pmos_lvt nfin=1 l=21n
Ns0n2 b0 a0 e0 vss nmos_lvt nfin=1 l=21n
Ns0n3 e0 clkp vss vss nmos_lvt nfin=1 l=21n
Ns0p4 s0 b0 vdd vdd pmos_lvt nfin=1 l=21n
Ns0n4 s0 clkp f0 vss nmos_lvt nfin=1 l=21n
Ns0n5 f0 b0 vss vss nmos_lvt nfin=1 l=21n

Ns1p1 p1 d1 vdd vdd pmos_lvt nfin=1 l=21n
Ns1p2 a1 clkp p1 vdd pmos_lvt nfin=1 l=21n
Ns1n1 a1 d1 vss vss nmos_lvt nfin=1 l=21n
Ns1p3 b1 clkp vdd vdd pmos_lvt nfin=1 l=21n
Ns1n2 b1 a1 e1 vss nmos_lvt nfin=1 l=21n
Ns1n3 e1 clkp vss vss nmos_lvt nfin=1 l=21n
Ns1p4 s1 b1 vdd vdd pmos_lvt nfin=1 l=21n
Ns1n4 s1 clkp f1 vss nmos_lvt nfin=1 l=21n
Ns1n5 f1 b1 vss vss nmos_lvt nfin=1 l=21n

Ns2p1 p2 d2 vdd vdd pmos_lvt nfin=1 l=21n
Ns2p2 a2 clkp p2 vdd pmos_lvt nfin=1 l=21n
Ns2n1 a2 d2 vss vss nmos_lvt nfin=1 l=21n
Ns2p3 b2 clkp vdd vdd pmos_lvt nfin=1 l=21n
Ns2n2 b2 a2 e2 vss nmos_lvt nfin=1 l=21n
Ns2n3 e2 clkp vss vss nmos_lvt nfin=1 l=21n
Ns2p4 s2 b2 vdd vdd pmos_lvt nfin=1 l=21n
Ns2n4 s2 clkp f2 vss nmos_lvt nfin=1 l=21n
Ns2n5 f2 b2 vss vss nmos_lvt nfin=1 l=21n

Ns3p1 p3 d3 vdd vdd pmos_lvt nfin=1 l=21n
Ns3p2 a3 clkp p3 vdd pmos_lvt nfin=1 l=21n
Ns3n1 a3 d3 vss vss nmos_lvt nfin=1 l=21n
Ns3p3 b3 clkp vdd vdd pmos_lvt nfin=1 l=21n
Ns3n2 b3 a3 e3 vss nmos_lvt nfin=1 l=21n
Ns3n3 e3 clkp vss vss nmos_lvt nfin=1 l=21n
Ns3p4 s3 b3 vdd vdd pmos_lvt nfin=1 l=21n
Ns3n4 s3 clkp f3 vss nmos_lvt nfin=1 l=21n
Ns3n5 f3 b3 vss vss nmos_lvt nfin=1 l=21n

* state decode
Nz0p s0n s0 vdd vdd pmos_lvt nfin=1 l=21n
Nz0n s0n s0 vss vss nmos_lvt nfin=1 l=21n

Nlowp1 lowa s1 vdd vdd pmos_lvt nfin=1 l=21n
Nlowp2 low s0 lowa vdd pmos_lvt nfin=1 l=21n
Nlown1 low s1 vss vss nmos_lvt nfin=1 l=21n
Nlown2 low s0 vss vss nmos_lvt nfin=1 l=21n
Nlowip lown low vdd vdd pmos_lvt nfin=1 l=21n
Nlowin lown low vss vss nmos_lvt nfin=1 l=21n

* the state counts down from M and reloads M in state 1
* state 0 is never reached and decodes as a load
* codes 12 to 15 reload a wrong count, so m must stay within 4 to 11
Nldp1 lda s3 vdd vdd pmos_lvt nfin=1 l=21n
Nldp2 ldb s2 lda vdd pmos_lvt nfin=1 l=21n
Nldp3 load s1 ldb vdd pmos_lvt nfin=1 l=21n
Nldn1 load s3 vss vss nmos_lvt nfin=1 l=21n
Nldn2 load s2 vss vss nmos_lvt nfin=1 l=21n
Nldn3 load s1 vss vss nmos_lvt nfin=1 l=21n

* next state, inverted
* no inverted load is needed because every count term is zero in state 1
* bit 0: not (load.m0 + s0n)
Nx0p1 x0a load vdd vdd pmos_lvt nfin=1 l=21n
Nx0p2 x0a m0 vdd vdd pmos_lvt nfin=1 l=21n
Nx0p3 d0 s0n x0a vdd pmos_lvt nfin=1 l=21n
Nx0n1 d0 load x0b vss nmos_lvt nfin=1 l=21n
Nx0n2 x0b m0 vss vss nmos_lvt nfin=1 l=21n
Nx0n3 d0 s0n vss vss nmos_lvt nfin=1 l=21n

* bit 1: not (load.m1 + s1.s0 + low)
Nx1p1 x1a load vdd vdd pmos_lvt nfin=2 l=21n ; three-high pull-up stack
Nx1p2 x1a m1 vdd vdd pmos_lvt nfin=2 l=21n
Nx1p3 x1b s1 x1a vdd pmos_lvt nfin=2 l=21n
Nx1p4 x1b s0 x1a vdd pmos_lvt nfin=2 l=21n
Nx1p5 d1 low x1b vdd pmos_lvt nfin=2 l=21n
Nx1n1 d1 load x1c vss nmos_lvt nfin=1 l=21n
Nx1n2 x1c m1 vss vss nmos_lvt nfin=1 l=21n
Nx1n3 d1 s1 x1d vss nmos_lvt nfin=1 l=21n
Nx1n4 x1d s0 vss vss nmos_lvt nfin=1 l=21n
Nx1n5 d1 low vss vss nmos_lvt nfin=1 l=21n

* bit 2: not (load.m2 + s2.lown + s3.low)
Nx2p1 x2a load vdd vdd pmos_lvt nfin=2 l=21n ; three-high pull-up stack
Nx2p2 x2a m2 vdd vdd pmos_lvt nfin=2 l=21n
Nx2p3 x2b s2 x2a vdd pmos_lvt nfin=2 l=21n
Nx2p4 x2b lown x2a vdd pmos_lvt nfin=2 l=21n
Nx2p5 d2 s3 x2b vdd pmos_lvt nfin=2 l=21n
Nx2p6 d2 low x2b vdd pmos_lvt nfin=2 l=21n
Nx2n1 d2 load x2c vss nmos_lvt nfin=1 l=21n
Nx2n2 x2c m2 vss vss nmos_lvt nfin=1 l=21n
Nx2n3 d2 s2 x2d vss nmos_lvt nfin=1 l=21n
Nx2n4 x2d lown vss vss nmos_lvt nfin=1 l=21n
Nx2n5 d2 s3 x2e vss nmos_lvt nfin=1 l=21n
Nx2n6 x2e low vss vss nmos_lvt nfin=1 l=21n

* bit 3: not (load.m3 + s3.lown)
Nx3p1 x3a load vdd vdd pmos_lvt nfin=1 l=21n
Nx3p2 x3a m3 vdd vdd pmos_lvt nfin=1 l=21n
Nx3p3 d3 s3 x3a vdd pmos_lvt nfin=1 l=21n
Nx3p4 d3 lown x3a vdd pmos_lvt nfin=1 l=21n
Nx3n1 d3 load x3b vss nmos_lvt nfin=1 l=21n
Nx3n2 x3b m3 vss vss nmos_lvt nfin=1 l=21n
Nx3n3 d3 s3 x3c vss nmos_lvt nfin=1 l=21n
Nx3n4 x3c lown vss vss nmos_lvt nfin=1 l=21n

* output flop, static master-slave
* fb is high from state 4 down, low for the last three states
* a TSPC glitch here would give the detector a false edge, hence the keepers
Nfdp1 fda s3 vdd vdd pmos_lvt nfin=1 l=21n
Nfdp2 fbd s2 fda vdd pmos_lvt nfin=1 l=21n
Nfdn1 fbd s3 vss vss nmos_lvt nfin=1 l=21n
Nfdn2 fbd s2 vss vss nmos_lvt nfin=1 l=21n

Nmtn fbd clkn ma vss nmos_lvt nfin=1 l=21n
Nmtp fbd clkp ma vdd pmos_lvt nfin=1 l=21n
Nmip mb ma vdd vdd pmos_lvt nfin=1 l=21n
Nmin mb ma vss vss nmos_lvt nfin=1 l=21n
Nmkp1 mka mb vdd vdd pmos_lvt nfin=1 l=21n
Nmkp2 ma clkn mka vdd pmos_lvt nfin=1 l=21n
Nmkn2 ma clkp mkb vss nmos_lvt nfin=1 l=21n
Nmkn1 mkb mb vss vss nmos_lvt nfin=1 l=21n

Nstn mb clkp sa vss nmos_lvt nfin=1 l=21n
Nstp mb clkn sa vdd pmos_lvt nfin=1 l=21n
Nsip sb sa vdd vdd pmos_lvt nfin=1 l=21n
Nsin sb sa vss vss nmos_lvt nfin=1 l=21n
Nskp1 ska sb vdd vdd pmos_lvt nfin=1 l=21n
Nskp2 sa clkp ska vdd pmos_lvt nfin=1 l=21n
Nskn2 sa clkn skb vss nmos_lvt nfin=1 l=21n
Nskn1 skb sb vss vss nmos_lvt nfin=1 l=21n

Nfbp fb sb vdd vdd pmos_lvt nfin=3 l=21n ; drives the detector clock input
Nfbn fb sb vss vss nmos_lvt nfin=3 l=21n

* wire loads
Cw_clkn clkn vss {0.15f*cap_scale}
Cw_clkp clkp vss {0.15f*cap_scale}
Cw_p0 p0 vss {0.15f*cap_scale}
Cw_a0 a0 vss {0.15f*cap_scale}
Cw_b0 b0 vss {0.15f*cap_scale}
Cw_e0 e0 vss {0.15f*cap_scale}
Cw_f0 f0 vss {0.15f*cap_scale}
Cw_s0 s0 vss {0.15f*cap_scale}
Cw_d0 d0 vss {0.15f*cap_scale}
Cw_p1 p1 vss {0.15f*cap_scale}
Cw_a1 a1 vss {0.15f*cap_scale}
Cw_b1 b1 vss {0.15f*cap_scale}
Cw_e1 e1 vss {0.15f*cap_scale}
Cw_f1 f1 vss {0.15f*cap_scale}
Cw_s1 s1 vss {0.15f*cap_scale}
Cw_d1 d1 vss {0.15f*cap_scale}
Cw_p2 p2 vss {0.15f*cap_scale}
Cw_a2 a2 vss {0.15f*cap_scale}
Cw_b2 b2 vss {0.15f*cap_scale}
Cw_e2 e2 vss {0.15f*cap_scale}
Cw_f2 f2 vss {0.15f*cap_scale}
Cw_s2 s2 vss {0.15f*cap_scale}
Cw_d2 d2 vss {0.15f*cap_scale}
Cw_p3 p3 vss {0.15f*cap_scale}
Cw_a3 a3 vss {0.15f*cap_scale}
Cw_b3 b3 vss {0.15f*cap_scale}
Cw_e3 e3 vss {0.15f*cap_scale}
Cw_f3 f3 vss {0.15f*cap_scale}
Cw_s3 s3 vss {0.15f*cap_scale}
Cw_d3 d3 vss {0.15f*cap_scale}
Cw_s0n s0n vss {0.15f*cap_scale}
Cw_lowa lowa vss {0.15f*cap_scale}
Cw_low low vss {0.15f*cap_scale}
Cw_lown lown vss {0.15f*cap_scale}
Cw_lda lda vss {0.15f*cap_scale}
Cw_ldb ldb vss {0.15f*cap_scale}
Cw_load load vss {0.15f*cap_scale}
Cw_x0a x0a vss {0.15f*cap_scale}
Cw_x0b x0b vss {0.15f*cap_scale}
Cw_x1a x1a vss {0.15f*cap_scale}
Cw_x1b x1b vss {0.15f*cap_scale}
Cw_x1c x1c vss {0.15f*cap_scale}
Cw_x1d x1d vss {0.15f*cap_scale}
Cw_x2a x2a vss {0.15f*cap_scale}
Cw_x2b x2b vss {0.15f*cap_scale}
Cw_x2c x2c vss {0.15f*cap_scale}
Cw_x2d x2d vss {0.15f*cap_scale}
Cw_x2e x2e vss {0.15f*cap_scale}
Cw_x3a x3a vss {0.15f*cap_scale}
Cw_x3b x3b vss {0.15f*cap_scale}
Cw_x3c x3c vss {0.15f*cap_scale}
Cw_fda fda vss {0.15f*cap_scale}
Cw_fbd fbd vss {0.15f*cap_scale}
Cw_ma ma vss {0.15f*cap_scale}
Cw_mb mb vss {0.15f*cap_scale}
Cw_mka mka vss {0.15f*cap_scale}
Cw_mkb mkb vss {0.15f*cap_scale}
Cw_sa sa vss {0.15f*cap_scale}
Cw_sb sb vss {0.15f*cap_scale}
Cw_ska ska vss {0.15f*cap_scale}
Cw_skb skb vss {0.15f*cap_scale}
.ends divm
