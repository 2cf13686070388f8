.subckt mon_dither start stop d2 d1 d0 vdd vss

* control buffers
Npa0 n0 d0 vdd vdd pmos_lvt nfin=1 l=21n ; minimum, a light load on the logic's output
Nna0 n0 d0 vss vss nmos_lvt nfin=1 l=21n ; minimum, a light load on the logic's output
Npb0 p0 n0 vdd vdd pmos_lvt nfin=1 l=21n ; one fin for each capacitor fin, so that every plate is held alike
Nnb0 p0 n0 vss vss nmos_lvt nfin=1 l=21n ; one fin for each capacitor fin
Npa1 n1 d1 vdd vdd pmos_lvt nfin=1 l=21n ; minimum, a light load on the logic's output
Nna1 n1 d1 vss vss nmos_lvt nfin=1 l=21n ; minimum, a light load on the logic's output
Npb1 p1 n1 vdd vdd pmos_lvt nfin=2 l=21n ; one fin for each capacitor fin, so that every plate is held alike
Nnb1 p1 n1 vss vss nmos_lvt nfin=2 l=21n ; one fin for each capacitor fin
Npa2 n2 d2 vdd vdd pmos_lvt nfin=1 l=21n ; minimum, a light load on the logic's output
Nna2 n2 d2 vss vss nmos_lvt nfin=1 l=21n ; minimum, a light load on the logic's output
Npb2 p2 n2 vdd vdd pmos_lvt nfin=4 l=21n ; one fin for each capacitor fin, so that every plate is held alike
Nnb2 p2 n2 vss vss nmos_lvt nfin=4 l=21n ; one fin for each capacitor fin

* switched capacitors on stop
* a pmos with its source and drain at vdd keeps a channel through the lower half of a rising stop edge, where the
* coarse line's first unit switches. With them at vss it never turns on.
Ncs0 p0 stop p0 vdd pmos_lvt nfin=1 l=63n ; about an eighth of a step, the long channel for gate area
Ncs1 p1 stop p1 vdd pmos_lvt nfin=2 l=63n ; twice bit 0
Ncs2 p2 stop p2 vdd pmos_lvt nfin=4 l=63n ; four times bit 0

* the same capacitors on start, held off, so that start and stop carry one load at setting 0
Npo0 o0 vdd vdd vdd pmos_lvt nfin=1 l=21n ; off, the stop side's second stage at setting 0
Nno0 o0 vdd vss vss nmos_lvt nfin=1 l=21n ; holds the plate at vss
Npo1 o1 vdd vdd vdd pmos_lvt nfin=2 l=21n ; off, the stop side's second stage at setting 0
Nno1 o1 vdd vss vss nmos_lvt nfin=2 l=21n ; holds the plate at vss
Npo2 o2 vdd vdd vdd pmos_lvt nfin=4 l=21n ; off, the stop side's second stage at setting 0
Nno2 o2 vdd vss vss nmos_lvt nfin=4 l=21n ; holds the plate at vss
Nco0 o0 start o0 vdd pmos_lvt nfin=1 l=63n ; matches Ncs0 at setting 0
Nco1 o1 start o1 vdd pmos_lvt nfin=2 l=63n ; matches Ncs1 at setting 0
Nco2 o2 start o2 vdd pmos_lvt nfin=4 l=63n ; matches Ncs2 at setting 0

Cw_n0 n0 vss {0.15f*cap_scale}
Cw_n1 n1 vss {0.15f*cap_scale}
Cw_n2 n2 vss {0.15f*cap_scale}
Cw_p0 p0 vss {0.15f*cap_scale}
Cw_p1 p1 vss {0.15f*cap_scale}
Cw_p2 p2 vss {0.15f*cap_scale}
Cw_o0 o0 vss {0.15f*cap_scale}
Cw_o1 o1 vss {0.15f*cap_scale}
Cw_o2 o2 vss {0.15f*cap_scale}
.ends mon_dither
