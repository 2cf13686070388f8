.subckt pfd ref fb up upb dn dnb vdd vss

* ref flop, arm latch
* static latches rather than tspc, so a flop that waits a whole cycle keeps its state at 100 C
Nua1 uarm_p reset vdd vdd pmos_lvt nfin=1 ; minimum fins, the detector draws about 1 uW at 250 MHz
Nua2 uarm ref uarm_p vdd pmos_lvt nfin=1
Nua3 uarm uarmb uarm_p vdd pmos_lvt nfin=1
Nua4 uarm reset vss vss nmos_lvt nfin=1
Nua5 uarm ref uarm_n vss nmos_lvt nfin=1
Nua6 uarm_n uarmb vss vss nmos_lvt nfin=1
Nua7 uarmb uarm vdd vdd pmos_lvt nfin=1
Nua8 uarmb uarm vss vss nmos_lvt nfin=1

* ref flop, output latch
Nuq1 uqb uarm vdd vdd pmos_lvt nfin=1
Nuq2 uqb ref uq_p vdd pmos_lvt nfin=1
Nuq3 uq_p uq vdd vdd pmos_lvt nfin=1
Nuq4 uqb uarm uq_n vss nmos_lvt nfin=1
Nuq5 uq_n ref vss vss nmos_lvt nfin=1
Nuq6 uq_n uq vss vss nmos_lvt nfin=1
Nuq7 uq uqb vdd vdd pmos_lvt nfin=1
Nuq8 uq uqb vss vss nmos_lvt nfin=1

* fb flop
Nda1 darm_p reset vdd vdd pmos_lvt nfin=1
Nda2 darm fb darm_p vdd pmos_lvt nfin=1
Nda3 darm darmb darm_p vdd pmos_lvt nfin=1
Nda4 darm reset vss vss nmos_lvt nfin=1
Nda5 darm fb darm_n vss nmos_lvt nfin=1
Nda6 darm_n darmb vss vss nmos_lvt nfin=1
Nda7 darmb darm vdd vdd pmos_lvt nfin=1
Nda8 darmb darm vss vss nmos_lvt nfin=1
Ndq1 dqb darm vdd vdd pmos_lvt nfin=1
Ndq2 dqb fb dq_p vdd pmos_lvt nfin=1
Ndq3 dq_p dq vdd vdd pmos_lvt nfin=1
Ndq4 dqb darm dq_n vss nmos_lvt nfin=1
Ndq5 dq_n fb vss vss nmos_lvt nfin=1
Ndq6 dq_n dq vss vss nmos_lvt nfin=1
Ndq7 dq dqb vdd vdd pmos_lvt nfin=1
Ndq8 dq dqb vss vss nmos_lvt nfin=1

* reset
Nrs1 resetb uq vdd vdd pmos_lvt nfin=1
Nrs2 resetb dq vdd vdd pmos_lvt nfin=1
Nrs3 resetb uq reset_n vss nmos_lvt nfin=1
Nrs4 reset_n dq vss vss nmos_lvt nfin=1
Nrs5 reset resetb vdd vdd pmos_lvt nfin=2 ; drives four gates, and the loop alone gives 44 ps pulses (34 ps at ff)
Nrs6 reset resetb vss vss nmos_lvt nfin=2

* up outputs
Nup1 upass vdd uqb vss nmos_lvt nfin=1 l=56n ; long pass gate matches one inverter, up and upb cross within 1 ps
Nup2 upass vss uqb vdd pmos_lvt nfin=1 l=56n
Nup3 up upass vdd vdd pmos_lvt nfin=2 ; pump switch gate and wire
Nup4 up upass vss vss nmos_lvt nfin=2
Nup5 uinv uqb vdd vdd pmos_lvt nfin=1
Nup6 uinv uqb vss vss nmos_lvt nfin=1
Nup7 upb uinv vdd vdd pmos_lvt nfin=2
Nup8 upb uinv vss vss nmos_lvt nfin=2

* dn outputs
Ndn1 dpass vdd dqb vss nmos_lvt nfin=1 l=56n
Ndn2 dpass vss dqb vdd pmos_lvt nfin=1 l=56n
Ndn3 dn dpass vdd vdd pmos_lvt nfin=2
Ndn4 dn dpass vss vss nmos_lvt nfin=2
Ndn5 dinv dqb vdd vdd pmos_lvt nfin=1
Ndn6 dinv dqb vss vss nmos_lvt nfin=1
Ndn7 dnb dinv vdd vdd pmos_lvt nfin=2
Ndn8 dnb dinv vss vss nmos_lvt nfin=2

Cw_uarm_p uarm_p vss {0.15f*cap_scale}
Cw_uarm_n uarm_n vss {0.15f*cap_scale}
Cw_uarm uarm vss {0.15f*cap_scale}
Cw_uarmb uarmb vss {0.15f*cap_scale}
Cw_uq_p uq_p vss {0.15f*cap_scale}
Cw_uq_n uq_n vss {0.15f*cap_scale}
Cw_uqb uqb vss {0.15f*cap_scale}
Cw_uq uq vss {0.15f*cap_scale}
Cw_darm_p darm_p vss {0.15f*cap_scale}
Cw_darm_n darm_n vss {0.15f*cap_scale}
Cw_darm darm vss {0.15f*cap_scale}
Cw_darmb darmb vss {0.15f*cap_scale}
Cw_dq_p dq_p vss {0.15f*cap_scale}
Cw_dq_n dq_n vss {0.15f*cap_scale}
Cw_dqb dqb vss {0.15f*cap_scale}
Cw_dq dq vss {0.15f*cap_scale}
Cw_resetb resetb vss {0.15f*cap_scale}
Cw_reset_n reset_n vss {0.15f*cap_scale}
Cw_reset reset vss {0.15f*cap_scale}
Cw_upass upass vss {0.15f*cap_scale}
Cw_uinv uinv vss {0.15f*cap_scale}
Cw_dpass dpass vss {0.15f*cap_scale}
Cw_dinv dinv vss {0.15f*cap_scale}
.ends
