* vwin, behavioural: fixed Vlo, guard and Vhi at Vthn + 0.25 V, Vthn + 0.30 V and Vthn + 0.55 V
.subckt vwin vctrl vlow vhigh vguard VDD VSS
blow vlow VSS v = v(VDD)*0.5*(1 - tanh(200*(v(vctrl) - 0.70)))
bguard vguard VSS v = v(VDD)*0.5*(1 - tanh(200*(v(vctrl) - 0.75)))
bhigh vhigh VSS v = v(VDD)*0.5*(1 + tanh(200*(v(vctrl) - 1.00)))
.ends
