* current-steering charge pump
.subckt cp up upb dn dnb icp3 icp2 icp1 icp0 vc nbias pbias vdd vss

* code inverters
Ninvp0 icpb0 icp0 vdd vdd pmos_lvt nfin=1
Ninvn0 icpb0 icp0 vss vss nmos_lvt nfin=1
Ninvp1 icpb1 icp1 vdd vdd pmos_lvt nfin=1
Ninvn1 icpb1 icp1 vss vss nmos_lvt nfin=1
Ninvp2 icpb2 icp2 vdd vdd pmos_lvt nfin=1
Ninvn2 icpb2 icp2 vss vss nmos_lvt nfin=1
Ninvp3 icpb3 icp3 vdd vdd pmos_lvt nfin=1
Ninvn3 icpb3 icp3 vss vss nmos_lvt nfin=1

* up sources, unit mirrors of pbias with the gate parked at vdd while the bit is off
Nupgate0 pbias icp0 upgate0 vss nmos_slvt nfin=1
Nuppark0 upgate0 icp0 vdd vdd pmos_lvt nfin=1
Nup0 upmid upgate0 vdd vdd pmos_lvt nfin=2 l=84n ; 2 uA
Nupgate1 pbias icp1 upgate1 vss nmos_slvt nfin=1
Nuppark1 upgate1 icp1 vdd vdd pmos_lvt nfin=1
Nup1 upmid upgate1 vdd vdd pmos_lvt nfin=4 l=84n ; 4 uA
Nupgate2 pbias icp2 upgate2 vss nmos_slvt nfin=1
Nuppark2 upgate2 icp2 vdd vdd pmos_lvt nfin=1
Nup2 upmid upgate2 vdd vdd pmos_lvt nfin=8 l=84n ; 8 uA
Nupgate3 pbias icp3 upgate3 vss nmos_slvt nfin=1
Nuppark3 upgate3 icp3 vdd vdd pmos_lvt nfin=1
Nup3 upmid upgate3 vdd vdd pmos_lvt nfin=16 l=84n ; 16 uA

* down sinks at the same density, gate from the replica amplifier, parked at vss while the bit is off
Ndngate0 nctl icp0 dngate0 vss nmos_slvt nfin=1
Ndnpark0 dngate0 icpb0 vss vss nmos_lvt nfin=1
Ndn0 dnmid dngate0 vss vss nmos_lvt nfin=2 l=84n
Ndngate1 nctl icp1 dngate1 vss nmos_slvt nfin=1
Ndnpark1 dngate1 icpb1 vss vss nmos_lvt nfin=1
Ndn1 dnmid dngate1 vss vss nmos_lvt nfin=4 l=84n
Ndngate2 nctl icp2 dngate2 vss nmos_slvt nfin=1
Ndnpark2 dngate2 icpb2 vss vss nmos_lvt nfin=1
Ndn2 dnmid dngate2 vss vss nmos_lvt nfin=8 l=84n
Ndngate3 nctl icp3 dngate3 vss nmos_slvt nfin=1
Ndnpark3 dngate3 icpb3 vss vss nmos_lvt nfin=1
Ndn3 dnmid dngate3 vss vss nmos_lvt nfin=16 l=84n

* steering switches, the same on the vc and dump sides
Nupvc vc upb upmid vdd pmos_slvt nfin=4 ; under 80 mV at 30 uA at the top of the window
Nupdump dump up upmid vdd pmos_slvt nfin=4
Ndnvc vc dn dnmid vss nmos_slvt nfin=4 ; under 50 mV at 30 uA at the bottom of the window
Ndndump dump dnb dnmid vss nmos_slvt nfin=4

* replica amplifier
* while idle, both currents meet at dump, and the loop through the sinks holds dump at vc, so down equals up
Ntail tail nbias vss vss nmos_lvt nfin=2 l=84n ; 2 uA
Ninvc mirror vc tail vss nmos_slvt nfin=8 l=42n ; low threshold for vc down to 0.2 V, 8 fins for offset
Nindump stage1 dump tail vss nmos_slvt nfin=8 l=42n
Nloaddiode mirror mirror vdd vdd pmos_slvt nfin=2 l=42n ; low threshold keeps the pair saturated at vdd - 0.2 V
Nload stage1 mirror vdd vdd pmos_slvt nfin=2 l=42n
Nsecond nctl stage1 vdd vdd pmos_slvt nfin=4 l=42n ; twice the load, so its 2 uA leaves no offset
Ndiode nctl nctl vss vss nmos_lvt nfin=2 l=84n ; unit sink

* compensation
* the zero keeps 69 degrees of margin or more from code 1 to 15, and Cdump keeps switch charge from moving dump much
Rzero stage1 zero {20k*res_scale}
Ccomp zero vdd {1p*cap_scale}
Cdump dump vss {200f*cap_scale}

Cw_icpb0 icpb0 vss {0.15f*cap_scale}
Cw_icpb1 icpb1 vss {0.15f*cap_scale}
Cw_icpb2 icpb2 vss {0.15f*cap_scale}
Cw_icpb3 icpb3 vss {0.15f*cap_scale}
Cw_upgate0 upgate0 vss {0.15f*cap_scale}
Cw_upgate1 upgate1 vss {0.15f*cap_scale}
Cw_upgate2 upgate2 vss {0.15f*cap_scale}
Cw_upgate3 upgate3 vss {0.15f*cap_scale}
Cw_dngate0 dngate0 vss {0.15f*cap_scale}
Cw_dngate1 dngate1 vss {0.15f*cap_scale}
Cw_dngate2 dngate2 vss {0.15f*cap_scale}
Cw_dngate3 dngate3 vss {0.15f*cap_scale}
Cw_upmid upmid vss {0.15f*cap_scale}
Cw_dnmid dnmid vss {0.15f*cap_scale}
Cw_dump dump vss {0.15f*cap_scale}
Cw_tail tail vss {0.15f*cap_scale}
Cw_mirror mirror vss {0.15f*cap_scale}
Cw_stage1 stage1 vss {0.15f*cap_scale}
Cw_nctl nctl vss {0.15f*cap_scale}
Cw_zero zero vss {0.15f*cap_scale}
.ends
