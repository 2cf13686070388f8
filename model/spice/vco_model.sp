.subckt vco_model vctrl band3 band2 band1 band0 pbias p1 p2 p3 vdd vss
+ params: fmid=4g kvco=3g vmid=0.35 bandmid=8 ratio=1.07 fmin=0.5g sharp=3 wire=1

* band code
Bband band vss V = 8*(v(band3,vss) > v(vdd,vss)/2) + 4*(v(band2,vss) > v(vdd,vss)/2)
+ + 2*(v(band1,vss) > v(vdd,vss)/2) + (v(band0,vss) > v(vdd,vss)/2)

* phase in cycles
* the source is held off during the operating point, so the phase starts at zero
Bphase vss phase I = 1p*max({fmin}, {fmid}*pow({ratio}, v(band,vss)-{bandmid})
+ + {kvco}*(v(vctrl,vss)-{vmid}))*(time > 0 ? 1 : 0)
Cphase phase vss 1p
Rphase phase vss 1t

* ring nodes, each a third of a cycle from the next
Bp1 p1 vss V = v(vdd,vss)/2*(1 + tanh({sharp}*sin(2*pi*v(phase,vss))))
Bp2 p2 vss V = v(vdd,vss)/2*(1 + tanh({sharp}*sin(2*pi*(v(phase,vss) + 1/3))))
Bp3 p3 vss V = v(vdd,vss)/2*(1 + tanh({sharp}*sin(2*pi*(v(phase,vss) - 1/3))))
.ends vco_model
