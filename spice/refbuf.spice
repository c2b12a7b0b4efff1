* refbuf: squares the off-chip reference

.subckt refbuf ref_in ref_sq VDD VSS

* input inverter
* PMOS at 2.5 times the NMOS puts the trip point near mid-supply, so the slow input edges keep the duty cycle.
* Width sets the output edge into the second gate (about 20 fF), which keeps the noise-to-jitter slope steep.
xp1 n1 ref_in VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
xn1 n1 ref_in VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* output inverter
* twice the input inverter, for 50 to 60 ps edges into stage 0 of the line, clkdiv and wire (about 20 fF)
xp2 ref_sq n1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xn2 ref_sq n1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

.ends refbuf
