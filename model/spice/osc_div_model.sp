* oscillator, output buffer and both dividers in the phase domain, for the settling run of the loop
* f(vctrl) is the tuning line fitted at the lock point by the corner's own oscillator runs (benches/ring.py);
* the dividers count exactly (their bench gives ratio error 0 at every corner), and a constant divider delay
* moves no phase error at the detector, so none is modelled
.subckt osc_div_model vctrl band3 band2 band1 band0 m3 m2 m1 m0 out fb mon vdd vss
+ params: fmid=4g kvco=3g vmid=0.35 bandmid=8 ratio=1.07 fmin=0.5g sharp=100 phase0=0.25

* band code and division ratio M, read as logic levels
Bband band vss V = 8*(v(band3,vss) > v(vdd,vss)/2) + 4*(v(band2,vss) > v(vdd,vss)/2)
+ + 2*(v(band1,vss) > v(vdd,vss)/2) + (v(band0,vss) > v(vdd,vss)/2)
Bm m vss V = 8*(v(m3,vss) > v(vdd,vss)/2) + 4*(v(m2,vss) > v(vdd,vss)/2)
+ + 2*(v(m1,vss) > v(vdd,vss)/2) + (v(m0,vss) > v(vdd,vss)/2)

* oscillator frequency in GHz as a voltage, with each band a ratio above the last
Bf fosc vss V = max({fmin}, {fmid}*pow({ratio}, v(band,vss)-{bandmid}) + {kvco}*(v(vctrl,vss)-{vmid}))/1g

* phase in cycles of fb, f / 2M; the source is held off during the operating point, so the phase starts at zero
Bphase vss phase I = 1m*v(fosc,vss)/(2*max(v(m,vss), 1))*(time > 0 ? 1 : 0)
Cphase phase vss 1p
Rphase phase vss 1t

* fb rises when the phase passes phase0 plus a whole number; sharp = 100 gives an edge of about 14 ps at 250 MHz
* the detector sees fb through a kit buffer, a real output stage in place of the counter's retiming flop
Bfb fb_ideal vss V = v(vdd,vss)/2*(1 + tanh({sharp}*sin(2*pi*(v(phase,vss) - {phase0}))))
Xfb vss vdd fb_ideal fb BUFx2_ASAP7_75t_R

* the 4 GHz outputs are not modelled: out and mon rest at vss, and the bench takes fout as 2M times the fb rate
Rout out vss 1k
Rmon mon vss 1k
.ends osc_div_model
