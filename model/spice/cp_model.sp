.subckt cp_model up upb dn dnb icp3 icp2 icp1 icp0 vc nbias pbias vdd vss params: unit=2u width=20m

Bcode code vss V = 8*(v(icp3,vss) > v(vdd,vss)/2) + 4*(v(icp2,vss) > v(vdd,vss)/2)
+ + 2*(v(icp1,vss) > v(vdd,vss)/2) + (v(icp0,vss) > v(vdd,vss)/2)

* source and sink, each fading out within 0.05 V of its rail
Bpump vss vc I = {unit}*v(code,vss)*(
+ 0.5*(1 + tanh((v(up,vss) - v(vdd,vss)/2)/{width}))*0.5*(1 + tanh((v(vdd,vss) - v(vc,vss) - 0.05)/0.01))
+ - 0.5*(1 + tanh((v(dn,vss) - v(vdd,vss)/2)/{width}))*0.5*(1 + tanh((v(vc,vss) - 0.05)/0.01)))
.ends cp_model
