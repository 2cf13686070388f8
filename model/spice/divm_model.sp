.subckt divm_model clk m3 m2 m1 m0 fb vdd vss params: tau=3p width=20m gap=0.1 tedge=5p

* division ratio and clock phases, the master opens only after the slave has closed
Bratio ratio vss V = 8*(v(m3,vss) > v(vdd,vss)/2) + 4*(v(m2,vss) > v(vdd,vss)/2)
+ + 2*(v(m1,vss) > v(vdd,vss)/2) + (v(m0,vss) > v(vdd,vss)/2)
Bhigh high vss V = 0.5*(1 + tanh((v(clk,vss) - v(vdd,vss)/2)/{width}))
Blow low vss V = 0.5*(1 - tanh((v(clk,vss) - v(vdd,vss)/2 + {gap})/{width}))

* count as a voltage, master-slave so that it steps on the rising clk
Bmaster vss master I = {1p/tau}*v(low,vss)*((v(count,vss) > v(ratio,vss) - 1.5 ? 0
+ : floor(v(count,vss) + 0.5) + 1) - v(master,vss))
Cmaster master vss 1p
Rmaster master vss 1g
Bslave vss count I = {1p/tau}*v(high,vss)*(v(master,vss) - v(count,vss))
Ccount count vss 1p
Rcount count vss 1g

* fb rises on the clk edge that takes the count to half the ratio
Bfb fb_ideal vss V = v(vdd,vss)/2*(1 + tanh((v(count,vss) - floor(v(ratio,vss)/2) + 0.5)/0.1))
Rfb fb_ideal fb 1k
Cfb fb vss {tedge/1k}
.ends divm_model
