* vcdl, behavioural: stage delays from the corner's fitted delay tables
* The bench writes vcdl_fit_control from the parameter file. It puts the tap 0 to tap 16 delay
* (ns) of a rising and of a falling edge on nodes rise and fall, for the present band and for
* vctrl after the bias lag.

* Each inverter ramps a hidden node at a current set from the table, and the next inverter
* switches on that ramp through a soft threshold. A sharp threshold would switch on the next
* time step and quantise the delay to it. The soft threshold adds ln2/(gain*VDD/2) of the
* input ramp's own time, the same share of every inverter, so the current is raised by that
* share. A shaped copy drives the output, so outside loads on the taps do not move the delay.
.subckt vcdl_fit_inv in ramp out pullup pulldown VDD VSS
.param gain=10
bdrive VSS ramp i = 1.6m*v(VDD)*(1 + 2*ln(2)/(gain*v(VDD)))
+ *(max(-tanh(gain*(v(in) - 0.5*v(VDD))), 0)*tanh((v(VDD) - v(ramp))/0.05)/v(pullup)
+ + min(-tanh(gain*(v(in) - 0.5*v(VDD))), 0)*tanh(v(ramp)/0.05)/v(pulldown))
cramp ramp VSS 100f
bout out VSS v = 0.5*v(VDD)*(1 + tanh(8*(v(ramp) - 0.5*v(VDD))))
.ends vcdl_fit_inv

* A rising tap edge is a falling mid edge followed by a rising output, so those two take the rise table
.subckt vcdl_fit_stage in ramp mid out tapbuf pfdbuf rise fall VDD VSS
x1 in midramp mid fall rise VDD VSS vcdl_fit_inv
x2 midramp ramp out rise fall VDD VSS vcdl_fit_inv
btap tapbuf VSS v = v(out)
bpfd pfdbuf VSS v = v(out)
.ends vcdl_fit_stage

.subckt vcdl ref_sq vctrl vbp band0 band1
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17
+ mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11 mid12 mid13 mid14 mid15 mid16 mid17
+ tapbuf0 tapbuf1 tapbuf2 tapbuf3 tapbuf4 tapbuf5 tapbuf6 tapbuf7 tapbuf8 tapbuf9 tapbuf10 tapbuf11 tapbuf12 tapbuf13 tapbuf14 tapbuf15 tapbuf16 tapbuf17
+ pfdbuf0 pfdbuf1 pfdbuf2 pfdbuf3 pfdbuf4 pfdbuf5 pfdbuf6 pfdbuf7 pfdbuf8 pfdbuf9 pfdbuf10 pfdbuf11 pfdbuf12 pfdbuf13 pfdbuf14 pfdbuf15 pfdbuf16 pfdbuf17
+ VDD VSS

xcontrol vctrl band0 band1 rise fall VDD VSS vcdl_fit_control

xs0 ref_sq ramp0 mid0 tap0 tapbuf0 pfdbuf0 rise fall VDD VSS vcdl_fit_stage
xs1 ramp0 ramp1 mid1 tap1 tapbuf1 pfdbuf1 rise fall VDD VSS vcdl_fit_stage
xs2 ramp1 ramp2 mid2 tap2 tapbuf2 pfdbuf2 rise fall VDD VSS vcdl_fit_stage
xs3 ramp2 ramp3 mid3 tap3 tapbuf3 pfdbuf3 rise fall VDD VSS vcdl_fit_stage
xs4 ramp3 ramp4 mid4 tap4 tapbuf4 pfdbuf4 rise fall VDD VSS vcdl_fit_stage
xs5 ramp4 ramp5 mid5 tap5 tapbuf5 pfdbuf5 rise fall VDD VSS vcdl_fit_stage
xs6 ramp5 ramp6 mid6 tap6 tapbuf6 pfdbuf6 rise fall VDD VSS vcdl_fit_stage
xs7 ramp6 ramp7 mid7 tap7 tapbuf7 pfdbuf7 rise fall VDD VSS vcdl_fit_stage
xs8 ramp7 ramp8 mid8 tap8 tapbuf8 pfdbuf8 rise fall VDD VSS vcdl_fit_stage
xs9 ramp8 ramp9 mid9 tap9 tapbuf9 pfdbuf9 rise fall VDD VSS vcdl_fit_stage
xs10 ramp9 ramp10 mid10 tap10 tapbuf10 pfdbuf10 rise fall VDD VSS vcdl_fit_stage
xs11 ramp10 ramp11 mid11 tap11 tapbuf11 pfdbuf11 rise fall VDD VSS vcdl_fit_stage
xs12 ramp11 ramp12 mid12 tap12 tapbuf12 pfdbuf12 rise fall VDD VSS vcdl_fit_stage
xs13 ramp12 ramp13 mid13 tap13 tapbuf13 pfdbuf13 rise fall VDD VSS vcdl_fit_stage
xs14 ramp13 ramp14 mid14 tap14 tapbuf14 pfdbuf14 rise fall VDD VSS vcdl_fit_stage
xs15 ramp14 ramp15 mid15 tap15 tapbuf15 pfdbuf15 rise fall VDD VSS vcdl_fit_stage
xs16 ramp15 ramp16 mid16 tap16 tapbuf16 pfdbuf16 rise fall VDD VSS vcdl_fit_stage

* dummy stage
xs17 ramp16 ramp17 mid17 tap17 tapbuf17 pfdbuf17 rise fall VDD VSS vcdl_fit_stage

* starve gate loads
* The transistor bias still drives vbp and the pump's istarve, so it sees the gate load of the
* 18 stages' starve PMOS (about 54 fF a stage) and vctrl that of their starve NMOS (about 15 fF).
cvbp vbp VSS 970f
cvctrl vctrl VSS 270f
.ends vcdl
