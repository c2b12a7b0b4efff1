* vbias: starve bias mirror and pump current copy

.subckt vbias vctrl vbp istarve VDD VSS

* replica of the NMOS starve device
* w=0.6 against 1.5 in the line keeps the bias current down
xrn vbp vctrl VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 as=0.174 ad=0.174 ps=1.78 pd=1.78

* diode making vbp
* line PMOS 5.28 against 2.25 here is 2.35, below the NMOS ratio of 2.5, because the replica drain sits
* at vbp (0.45 to 0.7 V) while line devices switch about mid-rail. The trim equalises rise and fall delay.
xrp vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2.25 l=0.3 as=0.6525 ad=0.6525 ps=5.08 pd=5.08

* pump copy
* w=1.4 sources a quarter of the starve current of one line inverter at Vhi.
* The share rises to about 0.37 at Vlo, where the replica drain has more headroom.
xcp istarve vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.3 as=0.406 ad=0.406 ps=3.38 pd=3.38
.ends vbias
