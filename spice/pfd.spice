* pfd: TSPC phase-frequency detector with starved reset delay and arming on tap 8

* Rising clk sets q. Either clear input, when high, resets it at once. The cell is reused for
* the arming flip-flop so that pfdbuf0, pfdbuf16 and pfdbuf8 see the same clock load.
.subckt pfd_tspc clk clear1 clear2 qb VDD VSS

* precharge
* series stack at 2 um, so that the precharge still completes well inside a half period
xpa pa clear2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpb pb clear1 pa VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpc y clk pb VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* clear
* Clear devices and the qb pull-up at twice their first size cut the clear to qb time from 115 to
* 84 ps (typical), which shortens the reset pulse by as much.
xna y clear1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnb y clear2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* output stage
* Evaluate stack at 2 um. The clock to qb delay of the two detector flip-flops enters the static
* phase error directly, so these devices are widened for matching.
xpq qb y VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnc qb clk nx VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xny nx y VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends pfd_tspc

* Complementary pump drive. The always-on transmission gate stands in for the third inverter
* of the true output.
.subckt pfd_drive qb out outb VDD VSS
* Five times minimum width throughout. The edges of this chain set when the pump's current is
* steered, and at twice minimum its mismatch alone moved the zero of the charge by about 10 ps rms
* (typical, pump mismatch off), against about 4 ps at this size.
xp1 q qb VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 as=1.218 ad=1.218 ps=8.98 pd=8.98
xn1 q qb VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 as=0.609 ad=0.609 ps=4.78 pd=4.78

* true output
xp2 n2 q VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 as=1.218 ad=1.218 ps=8.98 pd=8.98
xn2 n2 q VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 as=0.609 ad=0.609 ps=4.78 pd=4.78
* PMOS narrower than the NMOS, so rising edges are the slower ones. The pump's PMOS switches act on
* rising edges and its NMOS switches on falling ones, and this ratio balances the charge from both.
* The ratio sets the nominal zero of the pump charge, which moves by about 1.5 ps for each 0.25 um
* on these two PMOS. 4.2 against 5 um centres it over the three corners, which lie about 8 ps apart.
xp3 out n2 VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 as=1.218 ad=1.218 ps=8.98 pd=8.98
xn3 out n2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58

* complement output
xtp t VSS q VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 as=1.218 ad=1.218 ps=8.98 pd=8.98
xtn t VDD q VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 as=0.609 ad=0.609 ps=4.78 pd=4.78
xp4 outb t VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 as=1.218 ad=1.218 ps=8.98 pd=8.98
xn4 outb t VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
.ends pfd_drive

* Starved inverter of the reset delay, the same kind as a line stage's inverter, so the
* reset pulse tracks the stage delay over process, supply and temperature.
.subckt pfd_starved in out vctrl vbp VDD VSS
* Starve devices 5.3 (NMOS) and 4.5 (PMOS) times those of a line stage's first inverter. Before the
* line was drawn, the two inverters took about 95 ps of the 230 ps reset at typical (113 ps with
* starve devices a third as wide), and the reset gate and the flip-flops' clear took the rest, so
* wider devices no longer shorten it much.
xsp ps vbp VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.3 as=10.44 ad=10.44 ps=72.58 pd=72.58
xsn ns vctrl VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 as=3.48 ad=3.48 ps=24.58 pd=24.58
xmp out in ps VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=4.58 pd=4.58
xmn out in ns VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
.ends pfd_starved

.subckt pfd pfdbuf0 pfdbuf16 pfdbuf8 arm vctrl up upb dn dnb VDD VSS

* reset delay bias
* A copy of the vbias replica, so the reset inverters sit at the line's starve current density
* without touching the line's vbp. Their switching kicked vbp every cycle when they shared it.
xbrn vbpd vctrl VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 as=0.174 ad=0.174 ps=1.78 pd=1.78
xbrp vbpd vbpd VDD VDD sky130_fd_pr__pfet_01v8 w=2.25 l=0.3 as=0.6525 ad=0.6525 ps=5.08 pd=5.08

* arming
* arm low clears the arming flip-flop at once, and its qb (disarm) then holds both detector
* flip-flops clear. The next pfdbuf8 edge after arm rises releases both together.
xai armb arm VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.42 pd=2.42
xan armb arm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xarm pfdbuf8 armb VSS armqb VDD VSS pfd_tspc
xd1p dis1 armqb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.42 pd=2.42
xd1n dis1 armqb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xd2p disarm dis1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.42 pd=2.42
xd2n disarm dis1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* detector flip-flops
xref pfdbuf0 reset disarm upqb VDD VSS pfd_tspc
xfb pfdbuf16 reset disarm dnqb VDD VSS pfd_tspc

* reset when both are set
* The pull-up is split into two stacks in opposite order, so upqb and dnqb see the same load.
xrp1 rn1 upqb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.42 pd=2.42
xrp2 both dnqb rn1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.42 pd=2.42
xrp3 rn2 dnqb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.42 pd=2.42
xrp4 both upqb rn2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.42 pd=2.42
xrn1 both upqb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrn2 both dnqb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* reset delay
xdel1 both bothb vctrl vbpd VDD VSS pfd_starved
xdel2 bothb reset vctrl vbpd VDD VSS pfd_starved

* pump drive
* The down side enters its drive through one more inverter and takes dn from the transmission
* gate path, the reverse of the up side. An up pulse lasts from up rising to upb rising and a
* down pulse from dnb falling to dn falling, so only this way round does the skew between the
* two paths lengthen both pulses alike. With both sides wired alike the pulses differed by 30 ps.
xupi1p upq upqb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xupi1n upq upqb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* dummy load, so upqb sees what dnqb sees
xupi2p upqd upq VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xupi2n upqd upq VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xupdrv upqb up upb VDD VSS pfd_drive
xdni1p dnq dnqb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xdni1n dnq dnqb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xdndrv dnq dnb dn VDD VSS pfd_drive
.ends pfd
