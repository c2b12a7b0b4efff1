* vcdl, behavioural: each inverter is a current limited by a square-law starve
* device, charging its node capacitance, so the delay follows vctrl as in silicon
.subckt starve_inv in out vctrl VDD VSS cnode=20f
.param kstarve=450u vthn=0.45
bdrive VSS out i = (1n + kstarve*pow(0.03*ln(1 + exp((v(vctrl) - vthn)/0.03)), 2))
+ * tanh((v(VDD)*0.5*(1 - tanh(40*(v(in) - 0.5*v(VDD)))) - v(out))/0.05)
cnode out VSS {cnode}
.ends

.subckt vcdl_stage in out mid vctrl band0 band1 tapbuf pfdbuf VDD VSS
x1 in mid vctrl VDD VSS starve_inv cnode=20f
x2 mid out vctrl VDD VSS starve_inv cnode=20f
* band load: 4 fF per unit, switched by smooth conductances
bband mid VSS i = 4f*ddt(v(mid))*(v(band0) + 2*v(band1))/v(VDD)
btap tapbuf VSS v = v(out)
bpfd pfdbuf VSS v = v(out)
.ends

.subckt vcdl ref_sq vctrl vbp band0 band1
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17
+ mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11 mid12 mid13 mid14 mid15 mid16 mid17
+ tapbuf0 tapbuf1 tapbuf2 tapbuf3 tapbuf4 tapbuf5 tapbuf6 tapbuf7 tapbuf8 tapbuf9 tapbuf10 tapbuf11 tapbuf12 tapbuf13 tapbuf14 tapbuf15 tapbuf16 tapbuf17
+ pfdbuf0 pfdbuf1 pfdbuf2 pfdbuf3 pfdbuf4 pfdbuf5 pfdbuf6 pfdbuf7 pfdbuf8 pfdbuf9 pfdbuf10 pfdbuf11 pfdbuf12 pfdbuf13 pfdbuf14 pfdbuf15 pfdbuf16 pfdbuf17
+ VDD VSS
xs0 ref_sq tap0 mid0 vctrl band0 band1 tapbuf0 pfdbuf0 VDD VSS vcdl_stage
xs1 tap0 tap1 mid1 vctrl band0 band1 tapbuf1 pfdbuf1 VDD VSS vcdl_stage
xs2 tap1 tap2 mid2 vctrl band0 band1 tapbuf2 pfdbuf2 VDD VSS vcdl_stage
xs3 tap2 tap3 mid3 vctrl band0 band1 tapbuf3 pfdbuf3 VDD VSS vcdl_stage
xs4 tap3 tap4 mid4 vctrl band0 band1 tapbuf4 pfdbuf4 VDD VSS vcdl_stage
xs5 tap4 tap5 mid5 vctrl band0 band1 tapbuf5 pfdbuf5 VDD VSS vcdl_stage
xs6 tap5 tap6 mid6 vctrl band0 band1 tapbuf6 pfdbuf6 VDD VSS vcdl_stage
xs7 tap6 tap7 mid7 vctrl band0 band1 tapbuf7 pfdbuf7 VDD VSS vcdl_stage
xs8 tap7 tap8 mid8 vctrl band0 band1 tapbuf8 pfdbuf8 VDD VSS vcdl_stage
xs9 tap8 tap9 mid9 vctrl band0 band1 tapbuf9 pfdbuf9 VDD VSS vcdl_stage
xs10 tap9 tap10 mid10 vctrl band0 band1 tapbuf10 pfdbuf10 VDD VSS vcdl_stage
xs11 tap10 tap11 mid11 vctrl band0 band1 tapbuf11 pfdbuf11 VDD VSS vcdl_stage
xs12 tap11 tap12 mid12 vctrl band0 band1 tapbuf12 pfdbuf12 VDD VSS vcdl_stage
xs13 tap12 tap13 mid13 vctrl band0 band1 tapbuf13 pfdbuf13 VDD VSS vcdl_stage
xs14 tap13 tap14 mid14 vctrl band0 band1 tapbuf14 pfdbuf14 VDD VSS vcdl_stage
xs15 tap14 tap15 mid15 vctrl band0 band1 tapbuf15 pfdbuf15 VDD VSS vcdl_stage
xs16 tap15 tap16 mid16 vctrl band0 band1 tapbuf16 pfdbuf16 VDD VSS vcdl_stage
xs17 tap16 tap17 mid17 vctrl band0 band1 tapbuf17 pfdbuf17 VDD VSS vcdl_stage
.ends
