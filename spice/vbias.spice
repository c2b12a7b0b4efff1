* vbias: starve bias mirror and pump current copy

.subckt vbias vctrl vbp istarve VDD VSS

* replica of the NMOS starve device
* w=0.6 against 2.25 in a line stage's first inverter keeps the bias current down
xrn vbp vctrl VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 as=0.174 ad=0.174 ps=1.78 pd=1.78

* diode making vbp
* line PMOS 7.92 against 2.25 here is 3.52, below the NMOS ratio of 3.75, because the replica drain sits
* at vbp (0.46 to 0.63 V over the typical window) while line devices switch about mid-rail. The trim
* keeps rise and fall delay within 5% of each other over the window and the bands (model bench at
* typical on the extracted line).
xrp vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2.25 l=0.3 as=0.6525 ad=0.6525 ps=5.08 pd=5.08

* pump copy
* w=1.4 sources a fifth of the PMOS starve current of a line stage's first inverter at Vhi (29 against
* 148 uA, typical, DC with the line device's drain at mid-rail). The share rises to 0.23 at Vlo (12.6
* against 55 uA), where the replica drain has more headroom.
xcp istarve vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.3 as=0.406 ad=0.406 ps=3.38 pd=3.38
.ends vbias
