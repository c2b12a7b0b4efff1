* tapsamp: five TSPC flip-flops that sample the line taps on tap 0

.subckt tapsamp_dff d clk s VDD VSS

* input stage, follows d while clk is low
* Series PMOS at twice minimum so a data fall 200 ps before the clock still reaches n1 at the slow corner.
* Minimum NMOS keeps d at the same small load (about 1.5 fF) on every data pin.
xp1 a d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xp2 n1 clk a VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn1 n1 d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* precharge stage
* minimum PMOS since it has the whole low half cycle, series NMOS at twice minimum so n2 falls ahead of the output stage
xp3 n2 clk VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn2 n2 n1 b VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn3 b clk VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* output stage
* minimum clocked NMOS to keep the tap 0 load down and limit the dip on q while n2 is still falling
xp4 q n2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn4 q clk c VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn5 c n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* output inverter
* minimum, drives one synchroniser input of the logic
xp5 s q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn6 s q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* keeper on q
* q floats while clk is low. With tap 0 stopped (line starved below threshold) it would leak to mid-supply, so a weak
* long-channel inverter from s holds it.
xpk q s VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnk q s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

.ends tapsamp_dff

* Taps 5 and 11 are sampled rather than 6 and 10. At 40% and 60% reference duty the falls of taps 10 and 6
* come only 200 ps (0.4 stage) from tap 0, and on the line at lock the fall of tap 10 came 16 ps after tap 0
* at the slow corner, because falling edges run faster than rising ones and tapbuf0 is the most loaded
* buffer. Taps 5 and 11 leave 700 ps at those duties, and with the line at two or three periods at least
* one of them reads the opposite of its lock value for any duty from 40 to 60%.
.subckt tapsamp tapbuf0 tapbuf4 tapbuf5 tapbuf11 tapbuf15 tapbuf17 s4 s5 s11 s15 s17 VDD VSS
* tapbuf0 carries all five clock inputs (about 14 fF), every other pin one data input
xs4 tapbuf4 tapbuf0 s4 VDD VSS tapsamp_dff
xs5 tapbuf5 tapbuf0 s5 VDD VSS tapsamp_dff
xs11 tapbuf11 tapbuf0 s11 VDD VSS tapsamp_dff
xs15 tapbuf15 tapbuf0 s15 VDD VSS tapsamp_dff
xs17 tapbuf17 tapbuf0 s17 VDD VSS tapsamp_dff
.ends tapsamp
