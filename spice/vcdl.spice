* vcdl: sixteen-stage current-starved delay line with switched band loads

.subckt vcdl_stage in mid out tapbuf pfdbuf vctrl vbp band0 band1 VDD VSS

* first inverter
* starve NMOS w=1.5 keeps band 0 near 6 ns at Vhi when slow, with its routing and combiner loads
* starve lengths are twice minimum for flicker
xsn1 nsrc1 vctrl VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 as=0.435 ad=0.435 ps=3.58 pd=3.58
* starve PMOS 3.5 times the NMOS, which equalises rising and falling stage delay with the vbias mirror
xsp1 psrc1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=5.28 l=0.3 as=1.531 ad=1.531 ps=11.14 pd=11.14
* switches at minimum length and wide enough that the starve devices set the current
xmn1 mid in nsrc1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmp1 mid in psrc1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* band loads
* unit cell 2 x 2 um (about 9 fF), so each band step adds about 40% of the band 0 delay
* the two-unit load is two unit cells, so the binary weight holds whatever the edge loss
xcu1 mid bot1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcu2 mid bot2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcu3 mid bot2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* switch resistance about 2 kohm per unit, a time constant under 20 ps against edges of 200 ps and more
* An off switch leaves its bottom plate floating. The first falling mid edge after a DC start pulls the plate
* below VSS and the switch conducts, so that one edge is slow. Later edges are not affected.
xsw1 bot1 band0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsw2 bot2 band1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* wire estimates
* about 10 um of met1 and met2 from each node to the next gate, its combiner stacks and the tap buffers
cwmid mid VSS 2f
cwout out VSS 2f

* second inverter
* Starve devices 3.5 times the first inverter's, because the tap carries about that much more
* load than mid, most of it the two tap buffers. Rising tap slope and stage delay then stay near
* those of minimum buffers (3.9 V/ns and 603 ps against 3.6 V/ns and 557 ps, typical, vctrl 1.0 V).
* Switches at twice the first inverter's, so the starve devices still set the current.
xsn2 nsrc2 vctrl VSS VSS sky130_fd_pr__nfet_01v8 w=5.25 l=0.3 as=1.523 ad=1.523 ps=11.08 pd=11.08
xsp2 psrc2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=18.48 l=0.3 as=5.359 ad=5.359 ps=37.54 pd=37.54
xmn2 out mid nsrc2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xmp2 out mid psrc2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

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

.subckt vcdl ref_sq vctrl vbp band0 band1
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17
+ mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11 mid12 mid13 mid14 mid15 mid16 mid17
+ tapbuf0 tapbuf1 tapbuf2 tapbuf3 tapbuf4 tapbuf5 tapbuf6 tapbuf7 tapbuf8 tapbuf9
+ tapbuf10 tapbuf11 tapbuf12 tapbuf13 tapbuf14 tapbuf15 tapbuf16 tapbuf17
+ pfdbuf0 pfdbuf1 pfdbuf2 pfdbuf3 pfdbuf4 pfdbuf5 pfdbuf6 pfdbuf7 pfdbuf8 pfdbuf9
+ pfdbuf10 pfdbuf11 pfdbuf12 pfdbuf13 pfdbuf14 pfdbuf15 pfdbuf16 pfdbuf17
+ VDD VSS

* input stage
* mid0 has no outside load, so stage 0 is slightly faster than the others and only tap 0 onward is timed
xs0 ref_sq mid0 tap0 tapbuf0 pfdbuf0 vctrl vbp band0 band1 VDD VSS vcdl_stage

* loop stages
xs1 tap0 mid1 tap1 tapbuf1 pfdbuf1 vctrl vbp band0 band1 VDD VSS vcdl_stage
xs2 tap1 mid2 tap2 tapbuf2 pfdbuf2 vctrl vbp band0 band1 VDD VSS vcdl_stage
xs3 tap2 mid3 tap3 tapbuf3 pfdbuf3 vctrl vbp band0 band1 VDD VSS vcdl_stage
xs4 tap3 mid4 tap4 tapbuf4 pfdbuf4 vctrl vbp band0 band1 VDD VSS vcdl_stage
xs5 tap4 mid5 tap5 tapbuf5 pfdbuf5 vctrl vbp band0 band1 VDD VSS vcdl_stage
xs6 tap5 mid6 tap6 tapbuf6 pfdbuf6 vctrl vbp band0 band1 VDD VSS vcdl_stage
xs7 tap6 mid7 tap7 tapbuf7 pfdbuf7 vctrl vbp band0 band1 VDD VSS vcdl_stage
xs8 tap7 mid8 tap8 tapbuf8 pfdbuf8 vctrl vbp band0 band1 VDD VSS vcdl_stage
xs9 tap8 mid9 tap9 tapbuf9 pfdbuf9 vctrl vbp band0 band1 VDD VSS vcdl_stage
xs10 tap9 mid10 tap10 tapbuf10 pfdbuf10 vctrl vbp band0 band1 VDD VSS vcdl_stage
xs11 tap10 mid11 tap11 tapbuf11 pfdbuf11 vctrl vbp band0 band1 VDD VSS vcdl_stage
xs12 tap11 mid12 tap12 tapbuf12 pfdbuf12 vctrl vbp band0 band1 VDD VSS vcdl_stage
xs13 tap12 mid13 tap13 tapbuf13 pfdbuf13 vctrl vbp band0 band1 VDD VSS vcdl_stage
xs14 tap13 mid14 tap14 tapbuf14 pfdbuf14 vctrl vbp band0 band1 VDD VSS vcdl_stage
xs15 tap14 mid15 tap15 tapbuf15 pfdbuf15 vctrl vbp band0 band1 VDD VSS vcdl_stage
xs16 tap15 mid16 tap16 tapbuf16 pfdbuf16 vctrl vbp band0 band1 VDD VSS vcdl_stage

* dummy stage
xs17 tap16 mid17 tap17 tapbuf17 pfdbuf17 vctrl vbp band0 band1 VDD VSS vcdl_stage
.ends vcdl
