.subckt vco vctrl band3 band2 band1 band0 pbias settle p1 p2 p3 vdd vss params: wire=1

* v-to-i, degenerated so its gain spreads less over corners than a bare device
Nvi pg vctrl vs vss nmos_slvt nfin=40 l=42n ; slvt conducts from the bottom of the window
Rvi vs vss {2.5k*res_scale} ; sets kvco, only the tuning part of the ring current rests on it

* tail mirror 1:4 from vdd
Nmd pg pg vdd vdd pmos_lvt nfin=36 l=42n
Nmt vring pg vdd vdd pmos_lvt nfin=144 l=42n ; wide for headroom at ss, long against supply pull

* floor current, about 375 uA at tt and 27 C, most of the ring current
* noise of the reference, the bias copy and rpb reaches the ring through nfix, so the gate filter sits near 40 kHz,
* two decades below the loop bandwidth; the capacitor to vdd holds the gate-source voltage under ripple
Rpb pmix pf {1meg*res_scale} ; large for low noise above the pole, small enough that gate leakage moves pf under 1 mV
Cpf pf vdd {4p*cap_scale} ; with rpb a 4 us time constant
Nfix vring pf vdd vdd pmos_lvt nfin=380 l=84n ; ten times nmix

* floor reference, vgs/r of a device in weak inversion
* the ring speeds up with temperature at a fixed current, so the floor must fall with it; this current falls
* about 33 % from 0 to 100 C while the bias current rises 35 %
Nsense ca cb vss vss nmos_lvt nfin=96 l=21n ; about 0.1 uA a fin, deep in weak inversion for the steepest fall
Nfollow cp ca cb vss nmos_slvt nfin=16 l=21n ; slvt and wide, so ca stays at 0.26 to 0.42 V and nfeed saturated
Rsense cb vss {19k*res_scale} ; 9.8 uA at tt
Nsupply cp cp vdd vdd pmos_lvt nfin=10 l=84n ; about 1 uA a fin, the density of the bias diodes
Nfeed ca cp vdd vdd pmos_lvt nfin=10 l=84n ; equal to nsupply

* reference start-up
* ca sits at 0.26 V or more while the reference runs, so start stays under 41 mV then
Nstartpull start ca vdd vdd pmos_rvt nfin=1 l=84n ; weak, so start falls once ca is up
Nstartsense start ca vss vss nmos_slvt nfin=4 l=84n ; four times nstartpull, so start falls well below a threshold
Nstartkick cp start vss vss nmos_lvt nfin=2 l=84n ; pulls the pmos gates down until the loop conducts

* floor mix, 7 bias units and 31 reference units
* the share sets the temperature coefficient: with 7 of 38, vctrl for 4 GHz moves under 7 mV from 0 to 100 C
Nsumbias nsum pbias vdd vdd pmos_lvt nfin=7 l=84n ; 7 of 38 units, the bias share that sets the temperature balance
Nsumref nsum cp vdd vdd pmos_lvt nfin=31 l=84n ; 31 of 38 units from the reference
Nsumdiode nsum nsum vss vss nmos_lvt nfin=38 l=84n ; 1 uA a fin
Nsumcopy pmix nsum vss vss nmos_lvt nfin=38 l=84n ; equal to nsumdiode
Nmix pmix pmix vdd vdd pmos_lvt nfin=38 l=84n ; a tenth of nfix

* fast settle
* with a 4 us filter the floor current would take microseconds to follow a supply ramp or dip, so while the
* logic holds settle (through reset and the start of every preset) a five-fold copy of the floor mix drives pf
* directly; released, it is switched off and draws nothing
Ntn ready settle vss vss nmos_lvt nfin=1 l=84n ; minimum, two inverters give a sharp local release
Ntp ready settle vdd vdd pmos_lvt nfin=1 l=84n ; minimum, the inverters only drive small gates
Nrn fast ready vss vss nmos_lvt nfin=1 l=84n ; minimum, drives two gates
Nrp fast ready vdd vdd pmos_lvt nfin=1 l=84n ; minimum, drives two gates
* the copy is switched at its gate, so no device sits in series with it and its drain matches nsumcopy's
Nfastpass fg fast nsum vss nmos_lvt nfin=2 l=84n ; lvt and small, so it leaks little from nsum once off
Nfastoff fg ready vss vss nmos_lvt nfin=2 l=84n ; as nfastpass, only holds the copy's gate low
Nfastsink rep fg vss vss nmos_lvt nfin=190 l=84n ; five times nsumcopy
* nfastdiode has one fin over five times nmix, so rep sits about 0.3 mV above pmix, where gate leakage through
* rpb holds pf once the copy is off; exactly five times left pf 0.2 to 0.5 mV below its final value
Nfastdiode rep rep vdd vdd pmos_lvt nfin=191 l=84n ; one fin over five times nmix, see above
Nsw pf fast rep vss nmos_slvt nfin=32 l=21n ; wide for a fast settle, then held off by a negative gate-source voltage

Cring vring vss {200f*cap_scale} ; holds the ring supply through a cycle

* ring, twice the minimum length for lower flicker, wide so vring stays near 0.45 V
Nn1 p2 p1 vss vss nmos_slvt nfin=96 l=42n
Np1 p2 p1 vring vdd pmos_slvt nfin=128 l=42n
Nn2 p3 p2 vss vss nmos_slvt nfin=96 l=42n
Np2 p3 p2 vring vdd pmos_slvt nfin=128 l=42n
Nn3 p1 p3 vss vss nmos_slvt nfin=96 l=42n
Np3 p1 p3 vring vdd pmos_slvt nfin=128 l=42n
Cf1 p1 vss {40f*cap_scale} ; fixed load, sets band 15
Cf2 p2 vss {40f*cap_scale}
Cf3 p3 vss {40f*cap_scale}

* band bits, inverted so a set bit removes its capacitors
Nbn3 on3 band3 vss vss nmos_lvt nfin=2
Nbp3 on3 band3 vdd vdd pmos_lvt nfin=2
Nbn2 on2 band2 vss vss nmos_lvt nfin=1
Nbp2 on2 band2 vdd vdd pmos_lvt nfin=1
Nbn1 on1 band1 vss vss nmos_lvt nfin=1
Nbp1 on1 band1 vdd vdd pmos_lvt nfin=1
Nbn0 on0 band0 vss vss nmos_lvt nfin=1
Nbp0 on0 band0 vdd vdd pmos_lvt nfin=1

* bank on p1, switch fins follow the weight to keep rc at a few ps
Ca0 p1 a0 {9.6f*cap_scale}
Na0 a0 on0 vss vss nmos_lvt nfin=4
Ca1 p1 a1 {19.2f*cap_scale}
Na1 a1 on1 vss vss nmos_lvt nfin=8
Ca2 p1 a2 {38.4f*cap_scale}
Na2 a2 on2 vss vss nmos_lvt nfin=16
Ca3 p1 a3 {76.8f*cap_scale}
Na3 a3 on3 vss vss nmos_lvt nfin=32

* bank on p2
Cb0 p2 b0 {9.6f*cap_scale}
Nb0 b0 on0 vss vss nmos_lvt nfin=4
Cb1 p2 b1 {19.2f*cap_scale}
Nb1 b1 on1 vss vss nmos_lvt nfin=8
Cb2 p2 b2 {38.4f*cap_scale}
Nb2 b2 on2 vss vss nmos_lvt nfin=16
Cb3 p2 b3 {76.8f*cap_scale}
Nb3 b3 on3 vss vss nmos_lvt nfin=32

* bank on p3
Cc0 p3 c0 {9.6f*cap_scale}
Nc0 c0 on0 vss vss nmos_lvt nfin=4
Cc1 p3 c1 {19.2f*cap_scale}
Nc1 c1 on1 vss vss nmos_lvt nfin=8
Cc2 p3 c2 {38.4f*cap_scale}
Nc2 c2 on2 vss vss nmos_lvt nfin=16
Cc3 p3 c3 {76.8f*cap_scale}
Nc3 c3 on3 vss vss nmos_lvt nfin=32

* wire load
Cw_p1 p1 vss {0.15f*cap_scale*wire}
Cw_p2 p2 vss {0.15f*cap_scale*wire}
Cw_p3 p3 vss {0.15f*cap_scale*wire}
Cw_pg pg vss {0.15f*cap_scale}
Cw_vs vs vss {0.15f*cap_scale}
Cw_pf pf vss {0.15f*cap_scale}
Cw_pmix pmix vss {0.15f*cap_scale}
Cw_ca ca vss {0.15f*cap_scale}
Cw_cb cb vss {0.15f*cap_scale}
Cw_cp cp vss {0.15f*cap_scale}
Cw_start start vss {0.15f*cap_scale}
Cw_nsum nsum vss {0.15f*cap_scale}
Cw_fast fast vss {0.15f*cap_scale}
Cw_ready ready vss {0.15f*cap_scale}
Cw_fg fg vss {0.15f*cap_scale}
Cw_rep rep vss {0.15f*cap_scale}
Cw_vring vring vss {0.15f*cap_scale}
Cw_on3 on3 vss {0.15f*cap_scale}
Cw_on2 on2 vss {0.15f*cap_scale}
Cw_on1 on1 vss {0.15f*cap_scale}
Cw_on0 on0 vss {0.15f*cap_scale}
Cw_a0 a0 vss {0.15f*cap_scale}
Cw_a1 a1 vss {0.15f*cap_scale}
Cw_a2 a2 vss {0.15f*cap_scale}
Cw_a3 a3 vss {0.15f*cap_scale}
Cw_b0 b0 vss {0.15f*cap_scale}
Cw_b1 b1 vss {0.15f*cap_scale}
Cw_b2 b2 vss {0.15f*cap_scale}
Cw_b3 b3 vss {0.15f*cap_scale}
Cw_c0 c0 vss {0.15f*cap_scale}
Cw_c1 c1 vss {0.15f*cap_scale}
Cw_c2 c2 vss {0.15f*cap_scale}
Cw_c3 c3 vss {0.15f*cap_scale}
.ends vco
