* combiner: four pulse-set, pulse-reset latches on the line taps
.subckt combiner tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11 mid12 mid13 mid14 mid15 mid16 mid17
+ ph0 ph1 ph2 ph3 VDD VSS

* A stack conducts from the rise of tapK until midK+1 falls about half a stage later,
* so only rising taps act and the reference duty cycle does not matter. Each stack
* pulls a pulse node (sb or rb) against a weak pull-up instead of fighting the latch.

* phase 0 set stacks
xs0t sb0 tap0 ns0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ lvt for drive, w=0.84 is the gate load the line is sized for
xs0m ns0 mid1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same device, so tap and mid gates match
xs4t sb0 tap4 ns4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs4m ns4 mid5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs8t sb0 tap8 ns8 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs8m ns8 mid9 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs12t sb0 tap12 ns12 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs12m ns12 mid13 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* phase 0 reset stacks
xr2t rb0 tap2 nr2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xr2m nr2 mid3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xr6t rb0 tap6 nr6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xr6m nr6 mid7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xr10t rb0 tap10 nr10 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xr10m nr10 mid11 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xr14t rb0 tap14 nr14 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xr14m nr14 mid15 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* phase 0 pulse node pull-ups
xus0 sb0 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak so one stack pulls sb near ground
xur0 rb0 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ still restores rb well within half an output period

* phase 0 nand latch
xlq0a q0 sb0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ static latch, nothing fights it
* Latch and deskew devices are twice the width they were, which takes sqrt(2) off their threshold
* mismatch. sb and rb fall slowly, so the nand input thresholds turned into picoseconds of phase
* offset: 3.3 ps rms per phase at the old size, 2.0 ps now (six mismatch samples on the ideal taps of the combiner and spine bench).
xlq0b q0 qb0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xlq0c q0 sb0 lq0 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ series pair as strong as one pmos
xlq0d lq0 qb0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xlb0a qb0 rb0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xlb0b qb0 q0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xlb0c qb0 rb0 lb0 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xlb0d lb0 q0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

* phase 0 deskew and output
* On a set q moves one nand delay before qb, and on a reset qb moves first. The
* cross-coupled pairs pull each rail pair to the average, so set and reset reach ph
* equally late. The bb side copies the ab side only to keep the pairs balanced.
xyp0 y0 qb0 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3 $ p/n 2:1 for balanced edges, four times minimum for matching
xyn0 y0 qb0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xxp0 x0 q0 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xxn0 x0 q0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xc1p0a y0 x0 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3 $ as strong as the driver, so the average wins
xc1n0a y0 x0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xc1p0b x0 y0 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xc1n0b x0 y0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xap0 ab0 y0 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xan0 ab0 y0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xbp0 bb0 x0 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xbn0 bb0 x0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xc2p0a ab0 bb0 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xc2n0a ab0 bb0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xc2p0b bb0 ab0 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xc2n0b bb0 ab0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xop0 ph0 ab0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ drives the spine input of about 12 fF, left at its size because doubling it cost 0.08 mW for no better matching
xon0 ph0 ab0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xdp0 phb0 bb0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ load balance for bb
xdn0 phb0 bb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* the spine input and route that ph0 drives, so the dummy's edges and their Miller kick on bb
* match those on ab (left unloaded, the node also took Newton a third more iterations at -40 C)
cphb0 phb0 VSS 22f

* phase 1 set stacks, as phase 0
xs1t sb1 tap1 ns1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs1m ns1 mid2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs5t sb1 tap5 ns5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs5m ns5 mid6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs9t sb1 tap9 ns9 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs9m ns9 mid10 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs13t sb1 tap13 ns13 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs13m ns13 mid14 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* phase 1 reset stacks, as phase 0
xr3t rb1 tap3 nr3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xr3m nr3 mid4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xr7t rb1 tap7 nr7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xr7m nr7 mid8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xr11t rb1 tap11 nr11 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xr11m nr11 mid12 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xr15t rb1 tap15 nr15 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xr15m nr15 mid16 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* phase 1 pulse node pull-ups, as phase 0
xus1 sb1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xur1 rb1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* phase 1 nand latch, as phase 0
xlq1a q1 sb1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xlq1b q1 qb1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xlq1c q1 sb1 lq1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xlq1d lq1 qb1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xlb1a qb1 rb1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xlb1b qb1 q1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xlb1c qb1 rb1 lb1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xlb1d lb1 q1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

* phase 1 deskew and output, as phase 0
xyp1 y1 qb1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xyn1 y1 qb1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xxp1 x1 q1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xxn1 x1 q1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xc1p1a y1 x1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xc1n1a y1 x1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xc1p1b x1 y1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xc1n1b x1 y1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xap1 ab1 y1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xan1 ab1 y1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xbp1 bb1 x1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xbn1 bb1 x1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xc2p1a ab1 bb1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xc2n1a ab1 bb1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xc2p1b bb1 ab1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xc2n1b bb1 ab1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xop1 ph1 ab1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xon1 ph1 ab1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xdp1 phb1 bb1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xdn1 phb1 bb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
cphb1 phb1 VSS 22f

* phase 2 set stacks, as phase 0
xs2t sb2 tap2 ns2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs2m ns2 mid3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs6t sb2 tap6 ns6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs6m ns6 mid7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs10t sb2 tap10 ns10 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs10m ns10 mid11 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs14t sb2 tap14 ns14 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs14m ns14 mid15 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* phase 2 reset stacks, as phase 0
xr4t rb2 tap4 nr4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xr4m nr4 mid5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xr8t rb2 tap8 nr8 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xr8m nr8 mid9 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xr12t rb2 tap12 nr12 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xr12m nr12 mid13 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xr0t rb2 tap0 nr0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xr0m nr0 mid1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* phase 2 pulse node pull-ups, as phase 0
xus2 sb2 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xur2 rb2 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* phase 2 nand latch, as phase 0
xlq2a q2 sb2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xlq2b q2 qb2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xlq2c q2 sb2 lq2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xlq2d lq2 qb2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xlb2a qb2 rb2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xlb2b qb2 q2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xlb2c qb2 rb2 lb2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xlb2d lb2 q2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

* phase 2 deskew and output, as phase 0
xyp2 y2 qb2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xyn2 y2 qb2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xxp2 x2 q2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xxn2 x2 q2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xc1p2a y2 x2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xc1n2a y2 x2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xc1p2b x2 y2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xc1n2b x2 y2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xap2 ab2 y2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xan2 ab2 y2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xbp2 bb2 x2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xbn2 bb2 x2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xc2p2a ab2 bb2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xc2n2a ab2 bb2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xc2p2b bb2 ab2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xc2n2b bb2 ab2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xop2 ph2 ab2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xon2 ph2 ab2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xdp2 phb2 bb2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xdn2 phb2 bb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
cphb2 phb2 VSS 22f

* phase 3 set stacks, as phase 0
xs3t sb3 tap3 ns3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs3m ns3 mid4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs7t sb3 tap7 ns7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs7m ns7 mid8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs11t sb3 tap11 ns11 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs11m ns11 mid12 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs15t sb3 tap15 ns15 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs15m ns15 mid16 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* phase 3 reset stacks, as phase 0
xr5t rb3 tap5 nr5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xr5m nr5 mid6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xr9t rb3 tap9 nr9 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xr9m nr9 mid10 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xr13t rb3 tap13 nr13 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xr13m nr13 mid14 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xr1t rb3 tap1 nr1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xr1m nr1 mid2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* phase 3 pulse node pull-ups, as phase 0
xus3 sb3 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xur3 rb3 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* phase 3 nand latch, as phase 0
xlq3a q3 sb3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xlq3b q3 qb3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xlq3c q3 sb3 lq3 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xlq3d lq3 qb3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xlb3a qb3 rb3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xlb3b qb3 q3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xlb3c qb3 rb3 lb3 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xlb3d lb3 q3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

* phase 3 deskew and output, as phase 0
xyp3 y3 qb3 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xyn3 y3 qb3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xxp3 x3 q3 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xxn3 x3 q3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xc1p3a y3 x3 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xc1n3a y3 x3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xc1p3b x3 y3 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xc1n3b x3 y3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xap3 ab3 y3 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xan3 ab3 y3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xbp3 bb3 x3 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xbn3 bb3 x3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xc2p3a ab3 bb3 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xc2n3a ab3 bb3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xc2p3b bb3 ab3 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xc2n3b bb3 ab3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xop3 ph3 ab3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xon3 ph3 ab3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xdp3 phb3 bb3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xdn3 phb3 bb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
cphb3 phb3 VSS 22f

* tap16 and mid17 dummy stacks
* They pull a pulse node of their own, so tap16 and mid17 carry the same load as
* every other tap and mid node.
xs16t dummy_set tap16 ns16 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as every stack device
xs16m ns16 mid17 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as every stack device
xr16t dummy_reset tap16 nr16 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as every stack device
xr16m nr16 mid17 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as every stack device
xus16 dummy_set VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as the pulse node pull-ups
xur16 dummy_reset VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as the pulse node pull-ups

* dummy pulse node loads
* The three idle stacks and the nand input of a real pulse node are copied, so the
* dummy nodes fall as slowly as sb and rb.
xds0 dummy_set VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as an idle stack drain
xds1 dummy_set VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xds2 dummy_set VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xdsp dummy_q dummy_set VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ as the nand pmos input
xdsn dummy_q dummy_set VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ as the nand nmos input
xdr0 dummy_reset VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xdr1 dummy_reset VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xdr2 dummy_reset VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xdrp dummy_qb dummy_reset VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xdrn dummy_qb dummy_reset VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
.ends combiner
