* vbias: starve bias mirror and pump current copy

.subckt vbias vctrl vbp istarve VDD VSS

* replica of the NMOS starve device
* w=0.5 against 1.25 in the line keeps the bias current down
xrn vbp vctrl VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 as=0.145 ad=0.145 ps=1.58 pd=1.58

* diode making vbp
* line PMOS 4.4 against 1.875 here is 2.35, below the NMOS ratio of 2.5, because the replica drain sits
* at vbp (0.45 to 0.7 V) while line devices switch about mid-rail. The trim equalises rise and fall delay.
xrp vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1.875 l=0.3 as=0.5437 ad=0.5437 ps=4.33 pd=4.33

* pump copy
* w=1.17 sources a quarter of the starve current of one line inverter at Vhi.
* The share rises to about 0.37 at Vlo, where the replica drain has more headroom.
xcp istarve vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1.17 l=0.3 as=0.3393 ad=0.3393 ps=2.92 pd=2.92
.ends vbias
