.subckt mon_gate_flop d ck ckb clear q vdd vss

* master, open while ck is low
Npm1 pm1 d vdd vdd pmos_lvt nfin=2 l=21n
Npm2 mb ck pm1 vdd pmos_lvt nfin=2 l=21n
Nnm2 mb ckb nm1 vss nmos_lvt nfin=2 l=21n
Nnm1 nm1 d vss vss nmos_lvt nfin=2 l=21n
Npi m mb vdd vdd pmos_lvt nfin=2 l=21n
Nni m mb vss vss nmos_lvt nfin=2 l=21n
Npk1 pk1 m vdd vdd pmos_lvt nfin=1 l=21n ; weak keeper
Npk2 mb ckb pk1 vdd pmos_lvt nfin=1 l=21n
Nnk2 mb ck nk1 vss nmos_lvt nfin=1 l=21n
Nnk1 nk1 m vss vss nmos_lvt nfin=1 l=21n

* slave, open while ck is high
* the clock devices sit at the rails so that the inner nodes are charged alike in both flops
Nps1 ps1 ckb vdd vdd pmos_lvt nfin=3 l=21n ; the edge path, sized for matching
Nps2 s m ps1 vdd pmos_lvt nfin=3 l=21n
Nns2 s m ns1 vss nmos_lvt nfin=3 l=21n
Nns1 ns1 ck vss vss nmos_lvt nfin=3 l=21n

* clear forces q low whatever the clock does
Npq1 pq1 s vdd vdd pmos_lvt nfin=4 l=21n ; two in series on the rising edge
Npq2 q clear pq1 vdd pmos_lvt nfin=4 l=21n
Nnq1 q s vss vss nmos_lvt nfin=2 l=21n
Nnq2 q clear vss vss nmos_lvt nfin=2 l=21n
Npf1 pf1 q vdd vdd pmos_lvt nfin=1 l=21n ; weak keeper
Npf2 s ck pf1 vdd pmos_lvt nfin=1 l=21n
Nnf2 s ckb nf1 vss nmos_lvt nfin=1 l=21n
Nnf1 nf1 q vss vss nmos_lvt nfin=1 l=21n

Cw_pm1 pm1 vss {0.15f*cap_scale}
Cw_nm1 nm1 vss {0.15f*cap_scale}
Cw_mb mb vss {0.15f*cap_scale}
Cw_m m vss {0.15f*cap_scale}
Cw_pk1 pk1 vss {0.15f*cap_scale}
Cw_nk1 nk1 vss {0.15f*cap_scale}
Cw_ps1 ps1 vss {0.15f*cap_scale}
Cw_ns1 ns1 vss {0.15f*cap_scale}
Cw_s s vss {0.15f*cap_scale}
Cw_pq1 pq1 vss {0.15f*cap_scale}
Cw_pf1 pf1 vss {0.15f*cap_scale}
Cw_nf1 nf1 vss {0.15f*cap_scale}
.ends mon_gate_flop

.subckt mon_gate_sync d ck ckb clear q vdd vss

* master, open while ck is low
Npm1 pm1 d vdd vdd pmos_lvt nfin=1 l=21n ; one fin each keeps the load on the gated clock low
Npm2 mb ck pm1 vdd pmos_lvt nfin=1 l=21n ; clock devices next to mb, as in the gate's flops
Nnm2 mb ckb nm1 vss nmos_lvt nfin=1 l=21n ; clock device next to mb
Nnm1 nm1 d vss vss nmos_lvt nfin=1 l=21n ; data device at the rail
Npn1 pn1 mb vdd vdd pmos_lvt nfin=2 l=21n ; m = NOR(mb, clear), so a clear pulse of any length empties the master
Npn2 m clear pn1 vdd pmos_lvt nfin=2 l=21n ; two fins in series against one below
Nnn1 m mb vss vss nmos_lvt nfin=1 l=21n ; pulls m low on mb
Nnn2 m clear vss vss nmos_lvt nfin=1 l=21n ; pulls m low on clear whatever the clock does
Npk1 pk1 m vdd vdd pmos_lvt nfin=1 l=21n ; weak keeper, on only while ck is high, so it never fights d
Npk2 mb ckb pk1 vdd pmos_lvt nfin=1 l=21n ; keeper clock device
Nnk2 mb ck nk1 vss nmos_lvt nfin=1 l=21n ; keeper clock device
Nnk1 nk1 m vss vss nmos_lvt nfin=1 l=21n ; keeper, so mb follows a cleared m

* slave, open while ck is high
Nps1 ps1 ckb vdd vdd pmos_lvt nfin=1 l=21n ; clock device at the rail
Nps2 s m ps1 vdd pmos_lvt nfin=1 l=21n ; inverts m
Nns2 s m ns1 vss nmos_lvt nfin=1 l=21n ; inverts m
Nns1 ns1 ck vss vss nmos_lvt nfin=1 l=21n ; clock device at the rail

* clear forces q low and, through the keeper, s high
Npq1 pq1 s vdd vdd pmos_lvt nfin=2 l=21n ; q = NOR(s, clear) drives the start flop's data input
Npq2 q clear pq1 vdd pmos_lvt nfin=2 l=21n ; two fins in series against one below
Nnq1 q s vss vss nmos_lvt nfin=1 l=21n ; pulls q low on s
Nnq2 q clear vss vss nmos_lvt nfin=1 l=21n ; pulls q low on clear whatever the clock does
Npf1 pf1 q vdd vdd pmos_lvt nfin=1 l=21n ; weak keeper, on only while ck is low
Npf2 s ck pf1 vdd pmos_lvt nfin=1 l=21n ; keeper clock device
Nnf2 s ckb nf1 vss nmos_lvt nfin=1 l=21n ; keeper clock device
Nnf1 nf1 q vss vss nmos_lvt nfin=1 l=21n ; keeper, so a cleared q holds s high

Cw_pm1 pm1 vss {0.15f*cap_scale}
Cw_nm1 nm1 vss {0.15f*cap_scale}
Cw_mb mb vss {0.15f*cap_scale}
Cw_pn1 pn1 vss {0.15f*cap_scale}
Cw_m m vss {0.15f*cap_scale}
Cw_pk1 pk1 vss {0.15f*cap_scale}
Cw_nk1 nk1 vss {0.15f*cap_scale}
Cw_ps1 ps1 vss {0.15f*cap_scale}
Cw_ns1 ns1 vss {0.15f*cap_scale}
Cw_s s vss {0.15f*cap_scale}
Cw_pq1 pq1 vss {0.15f*cap_scale}
Cw_pf1 pf1 vss {0.15f*cap_scale}
Cw_nf1 nf1 vss {0.15f*cap_scale}
.ends mon_gate_sync

.subckt mon_gate_driver a y vdd vss
Np1 m a vdd vdd pmos_lvt nfin=2 l=21n
Nn1 m a vss vss nmos_lvt nfin=2 l=21n
Np2 y m vdd vdd pmos_lvt nfin=4 l=21n ; drives the coarse line input and the wire
Nn2 y m vss vss nmos_lvt nfin=4 l=21n
Cw_m m vss {0.15f*cap_scale}
.ends mon_gate_driver

.subckt mon_gate clk ext sel_ext arm clear start stop vdd vss

* clock select
Npsel selb sel_ext vdd vdd pmos_lvt nfin=1 l=21n ; static
Nnsel selb sel_ext vss vss nmos_lvt nfin=1 l=21n
Npa1 pick_clk clk vdd vdd pmos_lvt nfin=1 l=21n ; one fin keeps the idle clock load low
Npa2 pick_clk selb vdd vdd pmos_lvt nfin=1 l=21n
Nna1 pick_clk clk na1 vss nmos_lvt nfin=2 l=21n
Nna2 na1 selb vss vss nmos_lvt nfin=2 l=21n
Npb1 pick_ext ext vdd vdd pmos_lvt nfin=1 l=21n
Npb2 pick_ext sel_ext vdd vdd pmos_lvt nfin=1 l=21n
Nnb1 pick_ext ext nb1 vss nmos_lvt nfin=2 l=21n
Nnb2 nb1 sel_ext vss vss nmos_lvt nfin=2 l=21n
Npc1 ck pick_clk vdd vdd pmos_lvt nfin=2 l=21n
Npc2 ck pick_ext vdd vdd pmos_lvt nfin=2 l=21n
Nnc1 ck pick_clk nc1 vss nmos_lvt nfin=2 l=21n
Nnc2 nc1 pick_ext vss vss nmos_lvt nfin=2 l=21n
Npck ckn ck vdd vdd pmos_lvt nfin=1 l=21n
Nnck ckn ck vss vss nmos_lvt nfin=1 l=21n

* arm is latched while ck is low, so the gated clock never starts with a runt
Npl1 pl1 arm vdd vdd pmos_lvt nfin=1 l=21n
Npl2 enb ck pl1 vdd pmos_lvt nfin=1 l=21n
Nnl2 enb ckn nl1 vss nmos_lvt nfin=1 l=21n
Nnl1 nl1 arm vss vss nmos_lvt nfin=1 l=21n
Npe en enb vdd vdd pmos_lvt nfin=1 l=21n
Nne en enb vss vss nmos_lvt nfin=1 l=21n
Nplk1 plk1 en vdd vdd pmos_lvt nfin=1 l=21n
Nplk2 enb ckn plk1 vdd pmos_lvt nfin=1 l=21n
Nnlk2 enb ck nlk1 vss nmos_lvt nfin=1 l=21n
Nnlk1 nlk1 en vss vss nmos_lvt nfin=1 l=21n

* gated clock for the three flops
Npg1 gckb ck vdd vdd pmos_lvt nfin=2 l=21n
Npg2 gckb en vdd vdd pmos_lvt nfin=2 l=21n
Nng1 gckb ck ng1 vss nmos_lvt nfin=3 l=21n
Nng2 ng1 en vss vss nmos_lvt nfin=3 l=21n
Npgi gck gckb vdd vdd pmos_lvt nfin=3 l=21n ; the clock gates of three flops and the wire
Nngi gck gckb vss vss nmos_lvt nfin=3 l=21n

* release of clear, taken at a rising edge of the gated clock
* clear falls at any phase of the clock, so the start flop must not see it: released in the high phase, its
* output NOR would raise start at once, off any edge. The synchroniser, start and stop flops form one shift
* register, so start and stop both take a data input that rose just after the edge before their own.
Npcb clearb clear vdd vdd pmos_lvt nfin=1 l=21n ; the synchroniser's data, a light load on clear
Nncb clearb clear vss vss nmos_lvt nfin=1 l=21n ; minimum size, its delay only moves the release
Xfsync clearb gck gckb clear ready vdd vss mon_gate_sync

* start on the edge after the one that takes the release, stop on the next
Xfstart ready gck gckb clear qstart vdd vss mon_gate_flop
Xfstop qstart gck gckb clear qstop vdd vss mon_gate_flop

* copy of the stop master input on qstop, so both flop outputs see the same load
Npd1 pd1 qstop vdd vdd pmos_lvt nfin=2 l=21n
Npd2 dummy gck pd1 vdd pmos_lvt nfin=2 l=21n
Nnd2 dummy gckb nd1 vss nmos_lvt nfin=2 l=21n
Nnd1 nd1 qstop vss vss nmos_lvt nfin=2 l=21n

Xdstart qstart start vdd vss mon_gate_driver
Xdstop qstop stop vdd vss mon_gate_driver

Cw_selb selb vss {0.15f*cap_scale}
Cw_pick_clk pick_clk vss {0.15f*cap_scale}
Cw_pick_ext pick_ext vss {0.15f*cap_scale}
Cw_na1 na1 vss {0.15f*cap_scale}
Cw_nb1 nb1 vss {0.15f*cap_scale}
Cw_nc1 nc1 vss {0.15f*cap_scale}
Cw_ck ck vss {0.15f*cap_scale}
Cw_ckn ckn vss {0.15f*cap_scale}
Cw_pl1 pl1 vss {0.15f*cap_scale}
Cw_nl1 nl1 vss {0.15f*cap_scale}
Cw_enb enb vss {0.15f*cap_scale}
Cw_en en vss {0.15f*cap_scale}
Cw_plk1 plk1 vss {0.15f*cap_scale}
Cw_nlk1 nlk1 vss {0.15f*cap_scale}
Cw_gckb gckb vss {0.15f*cap_scale}
Cw_ng1 ng1 vss {0.15f*cap_scale}
Cw_gck gck vss {0.15f*cap_scale}
Cw_clearb clearb vss {0.15f*cap_scale}
Cw_ready ready vss {0.15f*cap_scale}
Cw_qstart qstart vss {0.15f*cap_scale}
Cw_qstop qstop vss {0.15f*cap_scale}
Cw_pd1 pd1 vss {0.15f*cap_scale}
Cw_nd1 nd1 vss {0.15f*cap_scale}
Cw_dummy dummy vss {0.15f*cap_scale}
.ends mon_gate
