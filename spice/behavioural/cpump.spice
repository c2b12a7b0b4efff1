* cpump, behavioural: matched up and down currents, 8 pF filter, park pull-up
.subckt cpump up upb dn dnb istarve band0 band1 park vctrl VDD VSS
.param icp=32u
bup VDD vctrl i = icp*v(up)/v(VDD)*tanh(10*v(VDD, vctrl))
bdn vctrl VSS i = icp*v(dn)/v(VDD)*tanh(10*v(vctrl))
bpark VDD vctrl i = v(park)/v(VDD)*v(VDD, vctrl)/2k
rdiode istarve VSS 10k
cfilter vctrl VSS 8p
.ends
