.subckt bias_model pbias nbias vdd vss params: vpbias=0.4 vnbias=0.3

* gate voltages of the unit mirror, taken from the bias cell at the corner
Vp pbias vss {vpbias}
Vn nbias vss {vnbias}
.ends bias_model
