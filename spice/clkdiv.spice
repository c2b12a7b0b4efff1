* clkdiv: TSPC divide-by-two of the squared reference

.subckt clkdiv ref_sq clk_half VDD VSS

* clock buffer
* The TSPC clock gates load their input differently on alternate edges, because the channels of xp2
* and xn4 form only in one state. Driven from ref_sq directly, that put a half-reference pattern on
* tap 0, so two inverters give ref_sq the same load on every edge.
xbp1 clkb ref_sq VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xbn1 clkb ref_sq VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbp2 clk clkb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xbn2 clk clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* TSPC flip-flop with its inverted output fed back as data
* Every node is rewritten within one reference cycle, so the divider needs no reset. Edges taken while the supply
* is still ramping can leave a runt on clk_half, so the logic must stay in reset until the supply is up.

* input stage, follows the data while clk is low
* series PMOS pair at twice minimum so n1 settles well inside the low half cycle
xp1 a q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xp2 n1 clk a VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn1 n1 q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* precharge stage
* minimum PMOS since it has the whole low half cycle, series NMOS at twice minimum for a fast evaluate
xp3 n2 clk VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn2 n2 n1 b VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn3 b clk VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* output stage
* series NMOS at twice minimum to match the single PMOS
xp4 q n2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn4 q clk c VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn5 c n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* output buffer
* minimum first inverter to keep the load on the dynamic node q small, second one sized for about 10 fF of logic clock load
xp5 qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn6 qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp6 clk_half qb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xn7 clk_half qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* keeper on q
* q floats while clk is low, and with the reference stopped low it leaks across mid-supply within microseconds at 125 C,
* which would hand the logic a slow spurious clock edge. Long devices keep the keeper weak against the output stage.
xpk q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnk q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

.ends clkdiv
