.subckt buf_model p1 p2 p3 out div mon vdd vss params: width=30m

* out inverts p1, the taps follow p2 and p3
Bout out vss V = v(vdd,vss)/2*(1 - tanh((v(p1,vss) - v(vdd,vss)/2)/{width}))
Bdiv div vss V = v(vdd,vss)/2*(1 + tanh((v(p2,vss) - v(vdd,vss)/2)/{width}))
Bmon mon vss V = v(vdd,vss)/2*(1 + tanh((v(p3,vss) - v(vdd,vss)/2)/{width}))
.ends buf_model
