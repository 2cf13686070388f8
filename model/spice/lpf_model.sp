.subckt lpf_model vc vctrl preset presetb vdd vss

R1 vc series {10k*res_scale}
C1 series vss {12p*cap_scale}
C2 vc vss {0.4p*cap_scale}
R3 vc vctrl {10k*res_scale}
C3 vctrl vss {100f*cap_scale}

* preset pulls vc to mid-supply through 1k
Bpreset vss vc I = 1m*(v(vdd,vss)/2 - v(vc,vss))*0.5*(1 + tanh((v(preset,vss) - v(vdd,vss)/2)/20m))
.ends lpf_model
