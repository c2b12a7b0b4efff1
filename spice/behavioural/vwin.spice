* vwin, behavioural: fixed Vlo and Vhi at Vthn + 0.25 V and Vthn + 0.55 V
.subckt vwin vctrl vlow vhigh VDD VSS
blow vlow VSS v = v(VDD)*0.5*(1 - tanh(200*(v(vctrl) - 0.70)))
bhigh vhigh VSS v = v(VDD)*0.5*(1 + tanh(200*(v(vctrl) - 1.00)))
.ends
