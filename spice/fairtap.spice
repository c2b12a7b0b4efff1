* fairtap top level: every analog block, logic outside
.subckt fairtap ref_in band0 band1 park arm clk_half vlow vhigh vguard s4 s5 s11 s15 s17
+ lane0_ph0 lane0_ph1 lane0_ph2 lane0_ph3 lane1_ph0 lane1_ph1 lane1_ph2 lane1_ph3 lane2_ph0 lane2_ph1 lane2_ph2 lane2_ph3 lane3_ph0 lane3_ph1 lane3_ph2 lane3_ph3 VDD VSS

xrefbuf ref_in ref_sq VDD VSS refbuf
xclkdiv ref_sq clk_half VDD VSS clkdiv

* line and its bias
xline ref_sq vctrl vbp band0 band1
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17
+ mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11 mid12 mid13 mid14 mid15 mid16 mid17
+ tapbuf0 tapbuf1 tapbuf2 tapbuf3 tapbuf4 tapbuf5 tapbuf6 tapbuf7 tapbuf8 tapbuf9 tapbuf10 tapbuf11 tapbuf12 tapbuf13 tapbuf14 tapbuf15 tapbuf16 tapbuf17
+ pfdbuf0 pfdbuf1 pfdbuf2 pfdbuf3 pfdbuf4 pfdbuf5 pfdbuf6 pfdbuf7 pfdbuf8 pfdbuf9 pfdbuf10 pfdbuf11 pfdbuf12 pfdbuf13 pfdbuf14 pfdbuf15 pfdbuf16 pfdbuf17
+ VDD VSS vcdl
xbias vctrl vbp istarve VDD VSS vbias

* loop
xpfd pfdbuf0 pfdbuf16 pfdbuf8 arm vctrl up upb dn dnb VDD VSS pfd
xpump up upb dn dnb istarve band0 band1 park vctrl VDD VSS cpump
xwin vctrl vlow vhigh vguard VDD VSS vwin
xsamp tapbuf0 tapbuf4 tapbuf5 tapbuf11 tapbuf15 tapbuf17 s4 s5 s11 s15 s17 VDD VSS tapsamp

* wire estimates
* Routes between blocks at about 0.2 fF/um. pfdbuf0 and pfdbuf16 come from the two ends of the line to a
* detector placed midway, so they are drawn alike; the same holds for the four phases into the spine.
cwref ref_sq VSS 6f
cwhalf clk_half VSS 20f
cwpfd0 pfdbuf0 VSS 15f
cwpfd16 pfdbuf16 VSS 15f
cwpfd8 pfdbuf8 VSS 3f
cwsamp0 tapbuf0 VSS 15f
cwsamp4 tapbuf4 VSS 15f
cwsamp5 tapbuf5 VSS 15f
cwsamp11 tapbuf11 VSS 15f
cwsamp15 tapbuf15 VSS 15f
cwsamp17 tapbuf17 VSS 15f
* Every tap is brought out to the line's edge, so the buffer outputs that nothing uses end in a
* stub of about 40 um. Left unloaded, they took Newton up to 2.6 times the iterations at -40 C.
cwstub1 tapbuf1 VSS 8f
cwstub2 tapbuf2 VSS 8f
cwstub3 tapbuf3 VSS 8f
cwstub6 tapbuf6 VSS 8f
cwstub7 tapbuf7 VSS 8f
cwstub8 tapbuf8 VSS 8f
cwstub9 tapbuf9 VSS 8f
cwstub10 tapbuf10 VSS 8f
cwstub12 tapbuf12 VSS 8f
cwstub13 tapbuf13 VSS 8f
cwstub14 tapbuf14 VSS 8f
cwstub16 tapbuf16 VSS 8f
cwstubf1 pfdbuf1 VSS 8f
cwstubf2 pfdbuf2 VSS 8f
cwstubf3 pfdbuf3 VSS 8f
cwstubf4 pfdbuf4 VSS 8f
cwstubf5 pfdbuf5 VSS 8f
cwstubf6 pfdbuf6 VSS 8f
cwstubf7 pfdbuf7 VSS 8f
cwstubf9 pfdbuf9 VSS 8f
cwstubf10 pfdbuf10 VSS 8f
cwstubf11 pfdbuf11 VSS 8f
cwstubf12 pfdbuf12 VSS 8f
cwstubf13 pfdbuf13 VSS 8f
cwstubf14 pfdbuf14 VSS 8f
cwstubf15 pfdbuf15 VSS 8f
cwstubf17 pfdbuf17 VSS 8f
cwvctrl vctrl VSS 30f
cwvbp vbp VSS 30f
cwistarve istarve VSS 10f
cwup up VSS 4f
cwupb upb VSS 4f
cwdn dn VSS 4f
cwdnb dnb VSS 4f
cwph0 ph0 VSS 10f
cwph1 ph1 VSS 10f
cwph2 ph2 VSS 10f
cwph3 ph3 VSS 10f
* control and status lines to the logic, about 100 um each
cwband0 band0 VSS 20f
cwband1 band1 VSS 20f
cwpark park VSS 20f
cwarm arm VSS 20f
cwlow vlow VSS 20f
cwhigh vhigh VSS 20f
cwguard vguard VSS 20f
cws4 s4 VSS 20f
cws5 s5 VSS 20f
cws11 s11 VSS 20f
cws15 s15 VSS 20f
cws17 s17 VSS 20f

* outputs
xcomb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11 mid12 mid13 mid14 mid15 mid16 mid17
+ ph0 ph1 ph2 ph3 VDD VSS combiner
xspine ph0 ph1 ph2 ph3
+ lane0_ph0 lane0_ph1 lane0_ph2 lane0_ph3 lane1_ph0 lane1_ph1 lane1_ph2 lane1_ph3 lane2_ph0 lane2_ph1 lane2_ph2 lane2_ph3 lane3_ph0 lane3_ph1 lane3_ph2 lane3_ph3
+ VDD VSS spine
.ends
