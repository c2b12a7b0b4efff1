* vcdl, behavioural, with only the taps that the split settling run reads
* The bench writes vcdl_fit_control from the parameter file. It puts the tap 0 to tap 16 delay
* (ns) of a rising and of a falling edge on nodes rise and fall, for the present band and for
* vctrl after the bias lag.

* With the combiner left off, the loop reads tap 0, 8 and 16 (detector) and tapbuf 0, 4, 5, 11,
* 15 and 17 (tapsamp), so the chain has stages ending at those taps and no others. A stage is a
* fixed share of the tap 0 to tap 16 delay, at most two sixteenths, so its ramp reaches the rail
* well before the next edge of the other sense arrives. Rising edges take the rise table and
* falling edges the fall table all the way down.

* One stage ramps its node at a current set from the table, and the next stage switches on that
* ramp through a soft threshold. The drive is the cube of the threshold's tanh, which starts
* with zero slope and curvature, so the integrated charge does not depend on where the time
* points fall. It starts the ramp (2*ln2 + 1)/gain of the input's own ramp time late, and each
* stage's ramp time (share, in sixteenths of the tap 0 to tap 16 delay) is its length less that.
* The cube is written as a product, because the derivative that ngspice takes of ** at zero
* cost each rising stage 0.3 ps at 10 ps steps.
.subckt vcdl_split_stage in ramp rise fall VDD VSS share=1 cramp=1p
.param gain=17
bswitch switch VSS v = tanh(gain*(v(in) - 0.5*v(VDD))/vdd)
bdrive VSS ramp i = 8e9*cramp*v(VDD)/share
+ *(max(v(switch), 0)*max(v(switch), 0)*max(v(switch), 0)*tanh((v(VDD) - v(ramp))/0.05)/v(rise)
+ + min(v(switch), 0)*min(v(switch), 0)*min(v(switch), 0)*tanh(v(ramp)/0.05)/v(fall))
cramp ramp VSS {cramp}
.ends vcdl_split_stage

* Output edges take the same share of the line delay as in the full behavioural line
.subckt vcdl_split_tap ramp tap tapbuf pfdbuf VDD VSS share=1
btap tap VSS v = 0.5*v(VDD)*(1 + tanh(28*share*(v(ramp) - 0.5*v(VDD))/vdd))
btapbuf tapbuf VSS v = v(tap)
bpfdbuf pfdbuf VSS v = v(tap)
.ends vcdl_split_tap

.subckt vcdl ref_sq vctrl vbp band0 band1
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17
+ mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11 mid12 mid13 mid14 mid15 mid16 mid17
+ tapbuf0 tapbuf1 tapbuf2 tapbuf3 tapbuf4 tapbuf5 tapbuf6 tapbuf7 tapbuf8 tapbuf9 tapbuf10 tapbuf11 tapbuf12 tapbuf13 tapbuf14 tapbuf15 tapbuf16 tapbuf17
+ pfdbuf0 pfdbuf1 pfdbuf2 pfdbuf3 pfdbuf4 pfdbuf5 pfdbuf6 pfdbuf7 pfdbuf8 pfdbuf9 pfdbuf10 pfdbuf11 pfdbuf12 pfdbuf13 pfdbuf14 pfdbuf15 pfdbuf16 pfdbuf17
+ VDD VSS

xcontrol vctrl band0 band1 rise fall VDD VSS vcdl_fit_control

* ramp times
* Stage 0 switches on ref_sq, whose edge is fast, so its late start is left out. Tap 0's own
* delay cancels in every figure the loop takes.
.param late={(2*ln(2) + 1)/17}
.param a0=1
.param a2={2 - late*a0}
.param a4={2 - late*a2}
.param a5={1 - late*a4}
.param a6={1.5 - late*a5}
.param a8={1.5 - late*a6}
.param a9={1.5 - late*a8}
.param a11={1.5 - late*a9}
.param a13={2 - late*a11}
.param a15={2 - late*a13}
.param a16={1 - late*a15}
.param a17={1 - late*a16}

* Every bench starts the reference high, so the operating point has every ramp at the top. Without
* the hint, gmin stepping failed and the fast corner's loop found no operating point at all.
.nodeset v(ramp0)={vdd} v(ramp2)={vdd} v(ramp4)={vdd} v(ramp5)={vdd} v(ramp6)={vdd} v(ramp8)={vdd} v(ramp9)={vdd} v(ramp11)={vdd} v(ramp13)={vdd} v(ramp15)={vdd} v(ramp16)={vdd} v(ramp17)={vdd}

* chain
* Stage 0 switches within a few ps on ref_sq, which 20 ps steps do not resolve, and with a 100 fF
* ramp tap 0 moved by 2 ps between even and odd cycles at fast. The truncation-error control reads a
* ramp's charge against the default chgtol (10 fC), so it ignores 100 fF, weighs 1 pF lightly and
* holds 10 pF to a few mV, and the solver then shortens its step at that edge. The other stages take
* 1 pF, which cut the alternation at fast from 0.17 to 0.11 ps for 6% more iterations.
xs0 ref_sq ramp0 rise fall VDD VSS vcdl_split_stage share={a0} cramp=10p
xs2 ramp0 ramp2 rise fall VDD VSS vcdl_split_stage share={a2}
xs4 ramp2 ramp4 rise fall VDD VSS vcdl_split_stage share={a4}
xs5 ramp4 ramp5 rise fall VDD VSS vcdl_split_stage share={a5}
xs6 ramp5 ramp6 rise fall VDD VSS vcdl_split_stage share={a6}
xs8 ramp6 ramp8 rise fall VDD VSS vcdl_split_stage share={a8}
xs9 ramp8 ramp9 rise fall VDD VSS vcdl_split_stage share={a9}
xs11 ramp9 ramp11 rise fall VDD VSS vcdl_split_stage share={a11}
xs13 ramp11 ramp13 rise fall VDD VSS vcdl_split_stage share={a13}
xs15 ramp13 ramp15 rise fall VDD VSS vcdl_split_stage share={a15}
xs16 ramp15 ramp16 rise fall VDD VSS vcdl_split_stage share={a16}
xs17 ramp16 ramp17 rise fall VDD VSS vcdl_split_stage share={a17}

* taps in use
xt0 ramp0 tap0 tapbuf0 pfdbuf0 VDD VSS vcdl_split_tap share={a0}
xt4 ramp4 tap4 tapbuf4 pfdbuf4 VDD VSS vcdl_split_tap share={a4}
xt5 ramp5 tap5 tapbuf5 pfdbuf5 VDD VSS vcdl_split_tap share={a5}
xt8 ramp8 tap8 tapbuf8 pfdbuf8 VDD VSS vcdl_split_tap share={a8}
xt11 ramp11 tap11 tapbuf11 pfdbuf11 VDD VSS vcdl_split_tap share={a11}
xt15 ramp15 tap15 tapbuf15 pfdbuf15 VDD VSS vcdl_split_tap share={a15}
xt16 ramp16 tap16 tapbuf16 pfdbuf16 VDD VSS vcdl_split_tap share={a16}
xt17 ramp17 tap17 tapbuf17 pfdbuf17 VDD VSS vcdl_split_tap share={a17}

* outputs not built
rtap1 tap1 VSS 1e9
rtap2 tap2 VSS 1e9
rtap3 tap3 VSS 1e9
rtap6 tap6 VSS 1e9
rtap7 tap7 VSS 1e9
rtap9 tap9 VSS 1e9
rtap10 tap10 VSS 1e9
rtap12 tap12 VSS 1e9
rtap13 tap13 VSS 1e9
rtap14 tap14 VSS 1e9
rmid1 mid1 VSS 1e9
rmid2 mid2 VSS 1e9
rmid3 mid3 VSS 1e9
rmid4 mid4 VSS 1e9
rmid5 mid5 VSS 1e9
rmid6 mid6 VSS 1e9
rmid7 mid7 VSS 1e9
rmid8 mid8 VSS 1e9
rmid9 mid9 VSS 1e9
rmid10 mid10 VSS 1e9
rmid11 mid11 VSS 1e9
rmid12 mid12 VSS 1e9
rmid13 mid13 VSS 1e9
rmid14 mid14 VSS 1e9
rmid15 mid15 VSS 1e9
rmid16 mid16 VSS 1e9
rmid17 mid17 VSS 1e9
rtapbuf1 tapbuf1 VSS 1e9
rtapbuf2 tapbuf2 VSS 1e9
rtapbuf3 tapbuf3 VSS 1e9
rtapbuf6 tapbuf6 VSS 1e9
rtapbuf7 tapbuf7 VSS 1e9
rtapbuf9 tapbuf9 VSS 1e9
rtapbuf10 tapbuf10 VSS 1e9
rtapbuf12 tapbuf12 VSS 1e9
rtapbuf13 tapbuf13 VSS 1e9
rtapbuf14 tapbuf14 VSS 1e9
rpfdbuf1 pfdbuf1 VSS 1e9
rpfdbuf2 pfdbuf2 VSS 1e9
rpfdbuf3 pfdbuf3 VSS 1e9
rpfdbuf6 pfdbuf6 VSS 1e9
rpfdbuf7 pfdbuf7 VSS 1e9
rpfdbuf9 pfdbuf9 VSS 1e9
rpfdbuf10 pfdbuf10 VSS 1e9
rpfdbuf12 pfdbuf12 VSS 1e9
rpfdbuf13 pfdbuf13 VSS 1e9
rpfdbuf14 pfdbuf14 VSS 1e9

* starve gate loads
* The transistor bias still drives vbp and the pump's istarve, so it sees the gate load of the
* 18 stages' starve PMOS (about 54 fF a stage) and vctrl that of their starve NMOS (about 15 fF).
cvbp vbp VSS 970f
cvctrl vctrl VSS 270f
.ends vcdl
