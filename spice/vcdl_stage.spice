* vcdl_stage: one current-starved stage of the delay line, with its band loads and tap buffers

.subckt vcdl_stage in mid out tapbuf pfdbuf vctrl vbp band0 band1 VDD VSS

* first inverter
* Starve widths are sized on the extracted line. They are 1.5 times the widths that put band 0 near
* 6 ns at Vhi when slow on 2 fF wire estimates, which the drawn line's wiring slowed to 8.1 ns.
* starve lengths are twice minimum for flicker
xsn1 nsrc1 vctrl VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.3 as=0.6525 ad=0.6525 ps=5.08 pd=5.08
* starve PMOS 3.5 times the NMOS, which equalises rising and falling stage delay with the vbias mirror
xsp1 psrc1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=7.92 l=0.3 as=2.297 ad=2.297 ps=16.42 pd=16.42
* Switches at minimum length, widened with the starve devices to keep their old ratio to them
* (0.56 NMOS, 0.38 PMOS). Left at their old widths they limited the current near Vhi and flattened
* the delay gain there, so the starve devices set the current again.
xmn1 mid in nsrc1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xmp1 mid in psrc1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

* band loads
* Unit cell 2 x 2 um (about 9 fF). Each band step adds 22 to 24% of the band 0 delay at Vlo and 19
* to 20% at Vhi on the extracted line (model bench at typical), against about 40% when the unit was
* chosen on the schematic line of narrower starve devices.
* the two-unit load is two unit cells, so the binary weight holds whatever the edge loss
xcu1 mid bot1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcu2 mid bot2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcu3 mid bot2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* switch resistance about 2 kohm per unit, a time constant under 20 ps against edges of 200 ps and more
* An off switch leaves its bottom plate floating. The first falling mid edge after a DC start pulls the plate
* below VSS and the switch conducts, so that one edge is slow. Later edges are not affected.
xsw1 bot1 band0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsw2 bot2 band1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* second inverter
* Starve devices 3.5 times the first inverter's, because the tap carries about that much more
* load than mid, most of it the two tap buffers. Rising tap slope and stage delay then stay near
* those of minimum buffers (3.9 V/ns and 603 ps against 3.6 V/ns and 557 ps, typical, vctrl 1.0 V,
* at the starve widths before the 1.5 times resize).
* Switches at twice the first inverter's, so the starve devices still set the current.
xsn2 nsrc2 vctrl VSS VSS sky130_fd_pr__nfet_01v8 w=7.875 l=0.3 as=2.284 ad=2.284 ps=16.33 pd=16.33
xsp2 psrc2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=27.72 l=0.3 as=8.039 ad=8.039 ps=56.02 pd=56.02
xmn2 out mid nsrc2 VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 as=0.7308 ad=0.7308 ps=5.62 pd=5.62
xmp2 out mid psrc2 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58

* tap buffers
* Both buffers identical, so that every tap carries the same load. The detector compares pfdbuf0
* with pfdbuf16, and a tap edge of under 4 V/ns turns the first inverter's threshold mismatch into
* skew: minimum inverters gave 20 ps rms per buffer with the kit's mismatch models. At l=0.3 and
* four times the width it is 2.2 ps rms (40 mismatch samples on a typical tap edge).
xtn1 tapb out VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xtp1 tapb out VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.3 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
* second inverters sharpen the edge into 15 fF of route and a flip-flop clock
xtn2 tapbuf tapb VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xtp2 tapbuf tapb VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xfn1 pfdb out VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xfp1 pfdb out VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.3 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xfn2 pfdbuf pfdb VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xfp2 pfdbuf pfdb VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
.ends vcdl_stage
