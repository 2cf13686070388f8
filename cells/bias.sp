* constant-gm bias
.subckt bias pbias nbias vdd vss

* beta multiplier, 20 uA a branch
* the diodes run at 1 uA a fin, the density of the unit mirrors, so pbias and nbias feed the units directly
Nmirror nbias pbias vdd vdd pmos_lvt nfin=20 l=84n
Npdiode pbias pbias vdd vdd pmos_lvt nfin=20 l=84n
Nndiode nbias nbias vss vss nmos_lvt nfin=20 l=84n
Nwide pbias nbias wide vss nmos_lvt nfin=80 l=84n ; four times the diode
Rwide wide vss {2.8k*res_scale} ; 20 uA at tt

* start-up
* start stays high until nbias rises, and Nkick pulls pbias down meanwhile
Npullup start nbias vdd vdd pmos_rvt nfin=1 l=84n ; weak, so start falls once nbias is up
Ndetect start nbias vss vss nmos_lvt nfin=4 l=84n
Nkick pbias start vss vss nmos_lvt nfin=2 l=84n

* decoupling
* pbias is decoupled to vdd so that the sources hold their gate voltage under supply ripple
Cpbias pbias vdd {0.2p*cap_scale}
Cnbias nbias vss {0.2p*cap_scale}

Cw_wide wide vss {0.15f*cap_scale}
Cw_start start vss {0.15f*cap_scale}
.ends
