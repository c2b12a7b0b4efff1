* vbias, behavioural: vbp follows vctrl, istarve sources the starve current
.subckt vbias vctrl vbp istarve VDD VSS
bvbp vbp VSS v = v(VDD) - v(vctrl)
bistarve VDD istarve i = 450u*pow(0.03*ln(1 + exp((v(vctrl) - 0.45)/0.03)), 2)
.ends
