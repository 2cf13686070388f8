* test input: two stages under one line, an amplifier and a kit buffer
.subckt stage a y vdd vss wire=1
Nn y a vss vss nmos_lvt nfin=2 l=21n ; comment dropped
Np y a vdd vdd pmos_lvt nfin=2 l=21n
Cw_y y vss {0.15f*cap_scale*wire}
.ends stage

.subckt line in out vdd vss
Nfirst in in vss vss nmos_lvt nfin=4 l=21n
xdrive vss vdd in mid0 BUFx2_ASAP7_75t_R
xa mid0 mid vdd vss stage
xb mid out vdd vss stage wire=1
Cw_mid mid vss {0.15f*cap_scale}
.ends line

.subckt amp inp out vdd vss
Nin out inp vss vss nmos_slvt nfin=8
+ l=42n
.ends amp

.subckt BUFx2_ASAP7_75t_R VSS VDD A Y
Nkit Y A VSS VSS nmos_rvt nfin=2 l=20n
.ends BUFx2_ASAP7_75t_R
