.subckt lpf vc vctrl preset presetb vdd vss

* loop filter
R1 vc series {10k*res_scale}
C1 series vss {12p*cap_scale}
C2 vc vss {0.4p*cap_scale}
R3 vc vctrl {10k*res_scale} ; half the first 20k, so its noise density halves; c3 doubled keeps the pole at 159 MHz
C3 vctrl vss {98.9f*cap_scale} ; 100 fF less the 1.1 fF that the vco's v-to-i input adds

* preset to vdd/2
Ntop top presetb vdd vdd pmos_lvt nfin=12 ; weaker pmos, 1.5 times the nmos fins so vdd/2 holds within 3 mV
Rtop top mid {5k*res_scale}
Rbot mid bottom {5k*res_scale}
Nbot bottom preset vss vss nmos_lvt nfin=8
Npn vc preset mid vss nmos_lvt nfin=4 ; about 3k at mid-rail at ss
Npp vc presetb mid vdd pmos_lvt nfin=4

* c1 is preset on its own switch, so it does not charge through r1
Nsn series preset mid vss nmos_lvt nfin=8
Nsp series presetb mid vdd pmos_lvt nfin=8

Cw_series series vss {0.15f*cap_scale}
Cw_top top vss {0.15f*cap_scale}
Cw_mid mid vss {0.15f*cap_scale}
Cw_bottom bottom vss {0.15f*cap_scale}
.ends
