.subckt coarse_unit a y vdd vss
Nn1 m a vss vss nmos_slvt nfin=3 l=30n ; long channel sets the unit delay, three fins keep mismatch and the corner spread low
Np1 m a vdd vdd pmos_slvt nfin=3 l=30n
Nn2 y m vss vss nmos_slvt nfin=3 l=30n
Np2 y m vdd vdd pmos_slvt nfin=3 l=30n
Cw_m m vss {0.15f*cap_scale}
.ends coarse_unit

.subckt coarse_mux a b s sb y vdd vss
Nna y sb a vss nmos_slvt nfin=1 l=21n ; one fin keeps the load on each tap small
Npa y s a vdd pmos_slvt nfin=1 l=21n
Nnb y s b vss nmos_slvt nfin=1 l=21n
Npb y sb b vdd pmos_slvt nfin=1 l=21n
.ends coarse_mux

.subckt coarse_tmux a b s sb yb vdd vss
* enables next to the output, so the idle input only moves an inner node
Npa1 pa a vdd vdd pmos_slvt nfin=2 l=21n
Npa2 yb s pa vdd pmos_slvt nfin=2 l=21n
Nna2 yb sb na vss nmos_slvt nfin=2 l=21n
Nna1 na a vss vss nmos_slvt nfin=2 l=21n
Npb1 pb b vdd vdd pmos_slvt nfin=2 l=21n
Npb2 yb sb pb vdd pmos_slvt nfin=2 l=21n
Nnb2 yb s nb vss nmos_slvt nfin=2 l=21n
Nnb1 nb b vss vss nmos_slvt nfin=2 l=21n
Cw_pa pa vss {0.15f*cap_scale}
Cw_na na vss {0.15f*cap_scale}
Cw_pb pb vss {0.15f*cap_scale}
Cw_nb nb vss {0.15f*cap_scale}
.ends coarse_tmux

.subckt coarse_octet a y n0 n1 n2 n3 n4 n5 n6 n7 vdd vss
Xunit1 a t1 vdd vss coarse_unit
Xunit2 t1 t2 vdd vss coarse_unit
Xunit3 t2 t3 vdd vss coarse_unit
Xunit4 t3 t4 vdd vss coarse_unit
Xunit5 t4 t5 vdd vss coarse_unit
Xunit6 t5 t6 vdd vss coarse_unit
Xunit7 t6 t7 vdd vss coarse_unit
Xunit8 t7 y vdd vss coarse_unit

* each tap reaches the tree through its own inverter, so the code never changes the line load
Nnn0 n0 a vss vss nmos_slvt nfin=1 l=21n
Npn0 n0 a vdd vdd pmos_slvt nfin=1 l=21n
Nnn1 n1 t1 vss vss nmos_slvt nfin=1 l=21n
Npn1 n1 t1 vdd vdd pmos_slvt nfin=1 l=21n
Nnn2 n2 t2 vss vss nmos_slvt nfin=1 l=21n
Npn2 n2 t2 vdd vdd pmos_slvt nfin=1 l=21n
Nnn3 n3 t3 vss vss nmos_slvt nfin=1 l=21n
Npn3 n3 t3 vdd vdd pmos_slvt nfin=1 l=21n
Nnn4 n4 t4 vss vss nmos_slvt nfin=1 l=21n
Npn4 n4 t4 vdd vdd pmos_slvt nfin=1 l=21n
Nnn5 n5 t5 vss vss nmos_slvt nfin=1 l=21n
Npn5 n5 t5 vdd vdd pmos_slvt nfin=1 l=21n
Nnn6 n6 t6 vss vss nmos_slvt nfin=1 l=21n
Npn6 n6 t6 vdd vdd pmos_slvt nfin=1 l=21n
Nnn7 n7 t7 vss vss nmos_slvt nfin=1 l=21n
Npn7 n7 t7 vdd vdd pmos_slvt nfin=1 l=21n

Cw_t1 t1 vss {0.15f*cap_scale}
Cw_t2 t2 vss {0.15f*cap_scale}
Cw_t3 t3 vss {0.15f*cap_scale}
Cw_t4 t4 vss {0.15f*cap_scale}
Cw_t5 t5 vss {0.15f*cap_scale}
Cw_t6 t6 vss {0.15f*cap_scale}
Cw_t7 t7 vss {0.15f*cap_scale}
.ends coarse_octet

.subckt coarse_tree t0 t8 t16 t24 t32 t40 t48 t56 c5 c4 c3 c5b c4b c3b qb vdd vss
Xmux10 t0 t32 c5 c5b p10 vdd vss coarse_mux
Xmux11 t8 t40 c5 c5b p11 vdd vss coarse_mux
Xmux12 t16 t48 c5 c5b p12 vdd vss coarse_mux
Xmux13 t24 t56 c5 c5b p13 vdd vss coarse_mux
Xmux20 p10 p12 c4 c4b p20 vdd vss coarse_mux
Xmux21 p11 p13 c4 c4b p21 vdd vss coarse_mux
Xmux30 p20 p21 c3 c3b p30 vdd vss coarse_mux
Npi qb p30 vdd vdd pmos_slvt nfin=2 l=21n
Nni qb p30 vss vss nmos_slvt nfin=2 l=21n
Cw_p10 p10 vss {0.15f*cap_scale}
Cw_p11 p11 vss {0.15f*cap_scale}
Cw_p12 p12 vss {0.15f*cap_scale}
Cw_p13 p13 vss {0.15f*cap_scale}
Cw_p20 p20 vss {0.15f*cap_scale}
Cw_p21 p21 vss {0.15f*cap_scale}
Cw_p30 p30 vss {0.15f*cap_scale}
.ends coarse_tree

.subckt coarse_line start stop c5 c4 c3 c2 c1 c0 start_d stop_d vdd vss

* code complements
Nnc5 c5b c5 vss vss nmos_lvt nfin=1 l=21n
Npc5 c5b c5 vdd vdd pmos_lvt nfin=1 l=21n
Nnc4 c4b c4 vss vss nmos_lvt nfin=1 l=21n
Npc4 c4b c4 vdd vdd pmos_lvt nfin=1 l=21n
Nnc3 c3b c3 vss vss nmos_lvt nfin=1 l=21n
Npc3 c3b c3 vdd vdd pmos_lvt nfin=1 l=21n
Nnc2 c2b c2 vss vss nmos_lvt nfin=1 l=21n
Npc2 c2b c2 vdd vdd pmos_lvt nfin=1 l=21n
Nnc1 c1b c1 vss vss nmos_lvt nfin=1 l=21n
Npc1 c1b c1 vdd vdd pmos_lvt nfin=1 l=21n
Nnc0 c0b c0 vss vss nmos_lvt nfin=1 l=21n
Npc0 c0b c0 vdd vdd pmos_lvt nfin=1 l=21n

* start path, a tap after every unit
Xstart start tap0 vdd vss coarse_unit
Xoctet0 tap0 tap8 n0 n1 n2 n3 n4 n5 n6 n7 vdd vss coarse_octet
Xoctet1 tap8 tap16 n8 n9 n10 n11 n12 n13 n14 n15 vdd vss coarse_octet
Xoctet2 tap16 tap24 n16 n17 n18 n19 n20 n21 n22 n23 vdd vss coarse_octet
Xoctet3 tap24 tap32 n24 n25 n26 n27 n28 n29 n30 n31 vdd vss coarse_octet
Xoctet4 tap32 tap40 n32 n33 n34 n35 n36 n37 n38 n39 vdd vss coarse_octet
Xoctet5 tap40 tap48 n40 n41 n42 n43 n44 n45 n46 n47 vdd vss coarse_octet
Xoctet6 tap48 tap56 n48 n49 n50 n51 n52 n53 n54 n55 vdd vss coarse_octet
Xoctet7 tap56 tap64 n56 n57 n58 n59 n60 n61 n62 n63 vdd vss coarse_octet

* the tree takes the high code bits first, so taps one to four units apart only meet
* at the tristate levels, where an idle input does not couple into the selected path
Xtree0 n0 n8 n16 n24 n32 n40 n48 n56 c5 c4 c3 c5b c4b c3b g0 vdd vss coarse_tree
Xtree1 n1 n9 n17 n25 n33 n41 n49 n57 c5 c4 c3 c5b c4b c3b g1 vdd vss coarse_tree
Xtree2 n2 n10 n18 n26 n34 n42 n50 n58 c5 c4 c3 c5b c4b c3b g2 vdd vss coarse_tree
Xtree3 n3 n11 n19 n27 n35 n43 n51 n59 c5 c4 c3 c5b c4b c3b g3 vdd vss coarse_tree
Xtree4 n4 n12 n20 n28 n36 n44 n52 n60 c5 c4 c3 c5b c4b c3b g4 vdd vss coarse_tree
Xtree5 n5 n13 n21 n29 n37 n45 n53 n61 c5 c4 c3 c5b c4b c3b g5 vdd vss coarse_tree
Xtree6 n6 n14 n22 n30 n38 n46 n54 n62 c5 c4 c3 c5b c4b c3b g6 vdd vss coarse_tree
Xtree7 n7 n15 n23 n31 n39 n47 n55 n63 c5 c4 c3 c5b c4b c3b g7 vdd vss coarse_tree
Xmux40 g0 g4 c2 c2b p40 vdd vss coarse_tmux
Xmux41 g1 g5 c2 c2b p41 vdd vss coarse_tmux
Xmux42 g2 g6 c2 c2b p42 vdd vss coarse_tmux
Xmux43 g3 g7 c2 c2b p43 vdd vss coarse_tmux
Xmux50 p40 p42 c1 c1b p50 vdd vss coarse_tmux
Xmux51 p41 p43 c1 c1b p51 vdd vss coarse_tmux
Xmux60 p50 p51 c0 c0b p60 vdd vss coarse_tmux
Npo start_d p60 vdd vdd pmos_slvt nfin=3 l=21n ; drives the vernier inputs
Nno start_d p60 vss vss nmos_slvt nfin=3 l=21n

* stop path, the same stages with every multiplexer held on its first input and the idle
* input tied to the level that the idle tree nodes rest at
Xstop stop stap0 vdd vss coarse_unit
Xstopload stap0 sload vdd vss coarse_unit
Nsnn sn0 stap0 vss vss nmos_slvt nfin=1 l=21n
Nspn sn0 stap0 vdd vdd pmos_slvt nfin=1 l=21n
Xsmux1 sn0 vdd vss vdd s1 vdd vss coarse_mux
Xsmux2 s1 vdd vss vdd s2 vdd vss coarse_mux
Xsmux3 s2 vdd vss vdd s3 vdd vss coarse_mux
Nspi s4in s3 vdd vdd pmos_slvt nfin=2 l=21n
Nsni s4in s3 vss vss nmos_slvt nfin=2 l=21n
Xsmux4 s4in vss vss vdd s4 vdd vss coarse_tmux
Xsmux5 s4 vdd vss vdd s5 vdd vss coarse_tmux
Xsmux6 s5 vss vss vdd s6 vdd vss coarse_tmux
Nspo stop_d s6 vdd vdd pmos_slvt nfin=3 l=21n
Nsno stop_d s6 vss vss nmos_slvt nfin=3 l=21n

Cw_c5b c5b vss {0.15f*cap_scale}
Cw_c4b c4b vss {0.15f*cap_scale}
Cw_c3b c3b vss {0.15f*cap_scale}
Cw_c2b c2b vss {0.15f*cap_scale}
Cw_c1b c1b vss {0.15f*cap_scale}
Cw_c0b c0b vss {0.15f*cap_scale}
Cw_tap0 tap0 vss {0.15f*cap_scale}
Cw_tap8 tap8 vss {0.15f*cap_scale}
Cw_tap16 tap16 vss {0.15f*cap_scale}
Cw_tap24 tap24 vss {0.15f*cap_scale}
Cw_tap32 tap32 vss {0.15f*cap_scale}
Cw_tap40 tap40 vss {0.15f*cap_scale}
Cw_tap48 tap48 vss {0.15f*cap_scale}
Cw_tap56 tap56 vss {0.15f*cap_scale}
Cw_tap64 tap64 vss {0.15f*cap_scale}
Cw_n0 n0 vss {0.15f*cap_scale}
Cw_n1 n1 vss {0.15f*cap_scale}
Cw_n2 n2 vss {0.15f*cap_scale}
Cw_n3 n3 vss {0.15f*cap_scale}
Cw_n4 n4 vss {0.15f*cap_scale}
Cw_n5 n5 vss {0.15f*cap_scale}
Cw_n6 n6 vss {0.15f*cap_scale}
Cw_n7 n7 vss {0.15f*cap_scale}
Cw_n8 n8 vss {0.15f*cap_scale}
Cw_n9 n9 vss {0.15f*cap_scale}
Cw_n10 n10 vss {0.15f*cap_scale}
Cw_n11 n11 vss {0.15f*cap_scale}
Cw_n12 n12 vss {0.15f*cap_scale}
Cw_n13 n13 vss {0.15f*cap_scale}
Cw_n14 n14 vss {0.15f*cap_scale}
Cw_n15 n15 vss {0.15f*cap_scale}
Cw_n16 n16 vss {0.15f*cap_scale}
Cw_n17 n17 vss {0.15f*cap_scale}
Cw_n18 n18 vss {0.15f*cap_scale}
Cw_n19 n19 vss {0.15f*cap_scale}
Cw_n20 n20 vss {0.15f*cap_scale}
Cw_n21 n21 vss {0.15f*cap_scale}
Cw_n22 n22 vss {0.15f*cap_scale}
Cw_n23 n23 vss {0.15f*cap_scale}
Cw_n24 n24 vss {0.15f*cap_scale}
Cw_n25 n25 vss {0.15f*cap_scale}
Cw_n26 n26 vss {0.15f*cap_scale}
Cw_n27 n27 vss {0.15f*cap_scale}
Cw_n28 n28 vss {0.15f*cap_scale}
Cw_n29 n29 vss {0.15f*cap_scale}
Cw_n30 n30 vss {0.15f*cap_scale}
Cw_n31 n31 vss {0.15f*cap_scale}
Cw_n32 n32 vss {0.15f*cap_scale}
Cw_n33 n33 vss {0.15f*cap_scale}
Cw_n34 n34 vss {0.15f*cap_scale}
Cw_n35 n35 vss {0.15f*cap_scale}
Cw_n36 n36 vss {0.15f*cap_scale}
Cw_n37 n37 vss {0.15f*cap_scale}
Cw_n38 n38 vss {0.15f*cap_scale}
Cw_n39 n39 vss {0.15f*cap_scale}
Cw_n40 n40 vss {0.15f*cap_scale}
Cw_n41 n41 vss {0.15f*cap_scale}
Cw_n42 n42 vss {0.15f*cap_scale}
Cw_n43 n43 vss {0.15f*cap_scale}
Cw_n44 n44 vss {0.15f*cap_scale}
Cw_n45 n45 vss {0.15f*cap_scale}
Cw_n46 n46 vss {0.15f*cap_scale}
Cw_n47 n47 vss {0.15f*cap_scale}
Cw_n48 n48 vss {0.15f*cap_scale}
Cw_n49 n49 vss {0.15f*cap_scale}
Cw_n50 n50 vss {0.15f*cap_scale}
Cw_n51 n51 vss {0.15f*cap_scale}
Cw_n52 n52 vss {0.15f*cap_scale}
Cw_n53 n53 vss {0.15f*cap_scale}
Cw_n54 n54 vss {0.15f*cap_scale}
Cw_n55 n55 vss {0.15f*cap_scale}
Cw_n56 n56 vss {0.15f*cap_scale}
Cw_n57 n57 vss {0.15f*cap_scale}
Cw_n58 n58 vss {0.15f*cap_scale}
Cw_n59 n59 vss {0.15f*cap_scale}
Cw_n60 n60 vss {0.15f*cap_scale}
Cw_n61 n61 vss {0.15f*cap_scale}
Cw_n62 n62 vss {0.15f*cap_scale}
Cw_n63 n63 vss {0.15f*cap_scale}
Cw_g0 g0 vss {0.15f*cap_scale}
Cw_g1 g1 vss {0.15f*cap_scale}
Cw_g2 g2 vss {0.15f*cap_scale}
Cw_g3 g3 vss {0.15f*cap_scale}
Cw_g4 g4 vss {0.15f*cap_scale}
Cw_g5 g5 vss {0.15f*cap_scale}
Cw_g6 g6 vss {0.15f*cap_scale}
Cw_g7 g7 vss {0.15f*cap_scale}
Cw_p40 p40 vss {0.15f*cap_scale}
Cw_p41 p41 vss {0.15f*cap_scale}
Cw_p42 p42 vss {0.15f*cap_scale}
Cw_p43 p43 vss {0.15f*cap_scale}
Cw_p50 p50 vss {0.15f*cap_scale}
Cw_p51 p51 vss {0.15f*cap_scale}
Cw_p60 p60 vss {0.15f*cap_scale}
Cw_stap0 stap0 vss {0.15f*cap_scale}
Cw_sload sload vss {0.15f*cap_scale}
Cw_sn0 sn0 vss {0.15f*cap_scale}
Cw_s1 s1 vss {0.15f*cap_scale}
Cw_s2 s2 vss {0.15f*cap_scale}
Cw_s3 s3 vss {0.15f*cap_scale}
Cw_s4in s4in vss {0.15f*cap_scale}
Cw_s4 s4 vss {0.15f*cap_scale}
Cw_s5 s5 vss {0.15f*cap_scale}
Cw_s6 s6 vss {0.15f*cap_scale}
.ends coarse_line
