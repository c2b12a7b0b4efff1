* vcdl: sixteen-stage current-starved delay line with switched band loads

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
