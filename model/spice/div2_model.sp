.subckt div2_model clk q qb vdd vss params: tau=3p width=20m gap=0.1 tedge=5p

* clock phases, the master opens only after the slave has closed
Bhigh high vss V = 0.5*(1 + tanh((v(clk,vss) - v(vdd,vss)/2)/{width}))
Blow low vss V = 0.5*(1 - tanh((v(clk,vss) - v(vdd,vss)/2 + {gap})/{width}))

* master follows the inverted state while clk is low, slave takes it while clk is high
* the state is read as a logic level, so the toggle cannot rest at mid-level
Bmaster vss master I = {1p/tau}*v(low,vss)*((v(state,vss) > 0.5 ? 0 : 1) - v(master,vss))
Cmaster master vss 1p
Rmaster master vss 1g
Bslave vss state I = {1p/tau}*v(high,vss)*(v(master,vss) - v(state,vss))
Cstate state vss 1p
Rstate state vss 1g

* outputs with edges of a few tedge
Bq q_ideal vss V = v(vdd,vss)/2*(1 + tanh((v(state,vss) - 0.5)/0.1))
Rq q_ideal q 1k
Cq q vss {tedge/1k}
Bqb qb_ideal vss V = v(vdd,vss) - v(q_ideal,vss)
Rqb qb_ideal qb 1k
Cqb qb vss {tedge/1k}
.ends div2_model
