* test input: a loop filter with garbled capacitor value
.subckt lpf vc vctrl preset presetb vdd vss
R1 vc series {12k*res_scale}
C1 series vss {15p*cap_scale}
C2 vc vss {0.5q*cap_scale}
R3 vc vctrl {25k*res_scale}
C3 vctrl vss {60f*cap_scale}
Rtop top mid {5k*res_scale}
.ends
.subckt other a b
R1 a b 1
.ends
