* combiner and spine bench

* supplies, one per block
vddc vddc 0 {vdd}
vdds vdds 0 {vdd}

* line taps at 125 MHz
* A 312 ps ramp gives the 250 ps 10-90% edge of a starved stage. Taps are 500 ps apart,
* midK+1 is tapK inverted and half a stage later, and every source has 1 kohm behind it.
.param tstart=1n period=8n stage=0.5n ramp=0.3125n
vtap0 tapsrc0 0 pulse(0 {vdd} {tstart+0*stage} {ramp} {ramp} {period/2-ramp} {period})
rtap0 tapsrc0 tap0 1k
vtap1 tapsrc1 0 pulse(0 {vdd} {tstart+1*stage} {ramp} {ramp} {period/2-ramp} {period})
rtap1 tapsrc1 tap1 1k
vtap2 tapsrc2 0 pulse(0 {vdd} {tstart+2*stage} {ramp} {ramp} {period/2-ramp} {period})
rtap2 tapsrc2 tap2 1k
vtap3 tapsrc3 0 pulse(0 {vdd} {tstart+3*stage} {ramp} {ramp} {period/2-ramp} {period})
rtap3 tapsrc3 tap3 1k
vtap4 tapsrc4 0 pulse(0 {vdd} {tstart+4*stage} {ramp} {ramp} {period/2-ramp} {period})
rtap4 tapsrc4 tap4 1k
vtap5 tapsrc5 0 pulse(0 {vdd} {tstart+5*stage} {ramp} {ramp} {period/2-ramp} {period})
rtap5 tapsrc5 tap5 1k
vtap6 tapsrc6 0 pulse(0 {vdd} {tstart+6*stage} {ramp} {ramp} {period/2-ramp} {period})
rtap6 tapsrc6 tap6 1k
vtap7 tapsrc7 0 pulse(0 {vdd} {tstart+7*stage} {ramp} {ramp} {period/2-ramp} {period})
rtap7 tapsrc7 tap7 1k
vtap8 tapsrc8 0 pulse(0 {vdd} {tstart+8*stage} {ramp} {ramp} {period/2-ramp} {period})
rtap8 tapsrc8 tap8 1k
vtap9 tapsrc9 0 pulse(0 {vdd} {tstart+9*stage} {ramp} {ramp} {period/2-ramp} {period})
rtap9 tapsrc9 tap9 1k
vtap10 tapsrc10 0 pulse(0 {vdd} {tstart+10*stage} {ramp} {ramp} {period/2-ramp} {period})
rtap10 tapsrc10 tap10 1k
vtap11 tapsrc11 0 pulse(0 {vdd} {tstart+11*stage} {ramp} {ramp} {period/2-ramp} {period})
rtap11 tapsrc11 tap11 1k
vtap12 tapsrc12 0 pulse(0 {vdd} {tstart+12*stage} {ramp} {ramp} {period/2-ramp} {period})
rtap12 tapsrc12 tap12 1k
vtap13 tapsrc13 0 pulse(0 {vdd} {tstart+13*stage} {ramp} {ramp} {period/2-ramp} {period})
rtap13 tapsrc13 tap13 1k
vtap14 tapsrc14 0 pulse(0 {vdd} {tstart+14*stage} {ramp} {ramp} {period/2-ramp} {period})
rtap14 tapsrc14 tap14 1k
vtap15 tapsrc15 0 pulse(0 {vdd} {tstart+15*stage} {ramp} {ramp} {period/2-ramp} {period})
rtap15 tapsrc15 tap15 1k
vtap16 tapsrc16 0 pulse(0 {vdd} {tstart+16*stage} {ramp} {ramp} {period/2-ramp} {period})
rtap16 tapsrc16 tap16 1k
vmid1 midsrc1 0 pulse({vdd} 0 {tstart+0*stage+stage/2} {ramp} {ramp} {period/2-ramp} {period})
rmid1 midsrc1 mid1 1k
vmid2 midsrc2 0 pulse({vdd} 0 {tstart+1*stage+stage/2} {ramp} {ramp} {period/2-ramp} {period})
rmid2 midsrc2 mid2 1k
vmid3 midsrc3 0 pulse({vdd} 0 {tstart+2*stage+stage/2} {ramp} {ramp} {period/2-ramp} {period})
rmid3 midsrc3 mid3 1k
vmid4 midsrc4 0 pulse({vdd} 0 {tstart+3*stage+stage/2} {ramp} {ramp} {period/2-ramp} {period})
rmid4 midsrc4 mid4 1k
vmid5 midsrc5 0 pulse({vdd} 0 {tstart+4*stage+stage/2} {ramp} {ramp} {period/2-ramp} {period})
rmid5 midsrc5 mid5 1k
vmid6 midsrc6 0 pulse({vdd} 0 {tstart+5*stage+stage/2} {ramp} {ramp} {period/2-ramp} {period})
rmid6 midsrc6 mid6 1k
vmid7 midsrc7 0 pulse({vdd} 0 {tstart+6*stage+stage/2} {ramp} {ramp} {period/2-ramp} {period})
rmid7 midsrc7 mid7 1k
vmid8 midsrc8 0 pulse({vdd} 0 {tstart+7*stage+stage/2} {ramp} {ramp} {period/2-ramp} {period})
rmid8 midsrc8 mid8 1k
vmid9 midsrc9 0 pulse({vdd} 0 {tstart+8*stage+stage/2} {ramp} {ramp} {period/2-ramp} {period})
rmid9 midsrc9 mid9 1k
vmid10 midsrc10 0 pulse({vdd} 0 {tstart+9*stage+stage/2} {ramp} {ramp} {period/2-ramp} {period})
rmid10 midsrc10 mid10 1k
vmid11 midsrc11 0 pulse({vdd} 0 {tstart+10*stage+stage/2} {ramp} {ramp} {period/2-ramp} {period})
rmid11 midsrc11 mid11 1k
vmid12 midsrc12 0 pulse({vdd} 0 {tstart+11*stage+stage/2} {ramp} {ramp} {period/2-ramp} {period})
rmid12 midsrc12 mid12 1k
vmid13 midsrc13 0 pulse({vdd} 0 {tstart+12*stage+stage/2} {ramp} {ramp} {period/2-ramp} {period})
rmid13 midsrc13 mid13 1k
vmid14 midsrc14 0 pulse({vdd} 0 {tstart+13*stage+stage/2} {ramp} {ramp} {period/2-ramp} {period})
rmid14 midsrc14 mid14 1k
vmid15 midsrc15 0 pulse({vdd} 0 {tstart+14*stage+stage/2} {ramp} {ramp} {period/2-ramp} {period})
rmid15 midsrc15 mid15 1k
vmid16 midsrc16 0 pulse({vdd} 0 {tstart+15*stage+stage/2} {ramp} {ramp} {period/2-ramp} {period})
rmid16 midsrc16 mid16 1k
vmid17 midsrc17 0 pulse({vdd} 0 {tstart+16*stage+stage/2} {ramp} {ramp} {period/2-ramp} {period})
rmid17 midsrc17 mid17 1k

* combiner into spine
xcombiner tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11 mid12 mid13 mid14 mid15 mid16 mid17
+ ph0 ph1 ph2 ph3 vddc 0 combiner
xspine ph0 ph1 ph2 ph3
+ lane0_ph0 lane0_ph1 lane0_ph2 lane0_ph3 lane1_ph0 lane1_ph1 lane1_ph2 lane1_ph3 lane2_ph0 lane2_ph1 lane2_ph2 lane2_ph3 lane3_ph0 lane3_ph1 lane3_ph2 lane3_ph3
+ vdds 0 spine

* latches start reset
.ic v(xcombiner.q0)=0 v(xcombiner.qb0)={vdd} v(xcombiner.q1)=0 v(xcombiner.qb1)={vdd} v(xcombiner.q2)=0 v(xcombiner.qb2)={vdd} v(xcombiner.q3)=0 v(xcombiner.qb3)={vdd}

.tran 2p 21n 0 5p

* Edges are counted from time zero, which holds because every phase starts low and is
* first set by its own tap. Counts 5 to 9 cover the second reference period.

* lane 0 edges
.meas tran r000 when v(lane0_ph0)='vdd/2' rise=5
.meas tran r001 when v(lane0_ph0)='vdd/2' rise=6
.meas tran r002 when v(lane0_ph0)='vdd/2' rise=7
.meas tran r003 when v(lane0_ph0)='vdd/2' rise=8
.meas tran r004 when v(lane0_ph0)='vdd/2' rise=9
.meas tran f000 when v(lane0_ph0)='vdd/2' fall=5
.meas tran f001 when v(lane0_ph0)='vdd/2' fall=6
.meas tran f002 when v(lane0_ph0)='vdd/2' fall=7
.meas tran f003 when v(lane0_ph0)='vdd/2' fall=8
.meas tran r010 when v(lane0_ph1)='vdd/2' rise=5
.meas tran r011 when v(lane0_ph1)='vdd/2' rise=6
.meas tran r012 when v(lane0_ph1)='vdd/2' rise=7
.meas tran r013 when v(lane0_ph1)='vdd/2' rise=8
.meas tran r014 when v(lane0_ph1)='vdd/2' rise=9
.meas tran f010 when v(lane0_ph1)='vdd/2' fall=5
.meas tran f011 when v(lane0_ph1)='vdd/2' fall=6
.meas tran f012 when v(lane0_ph1)='vdd/2' fall=7
.meas tran f013 when v(lane0_ph1)='vdd/2' fall=8
.meas tran r020 when v(lane0_ph2)='vdd/2' rise=5
.meas tran r021 when v(lane0_ph2)='vdd/2' rise=6
.meas tran r022 when v(lane0_ph2)='vdd/2' rise=7
.meas tran r023 when v(lane0_ph2)='vdd/2' rise=8
.meas tran r024 when v(lane0_ph2)='vdd/2' rise=9
.meas tran f020 when v(lane0_ph2)='vdd/2' fall=5
.meas tran f021 when v(lane0_ph2)='vdd/2' fall=6
.meas tran f022 when v(lane0_ph2)='vdd/2' fall=7
.meas tran f023 when v(lane0_ph2)='vdd/2' fall=8
.meas tran r030 when v(lane0_ph3)='vdd/2' rise=5
.meas tran r031 when v(lane0_ph3)='vdd/2' rise=6
.meas tran r032 when v(lane0_ph3)='vdd/2' rise=7
.meas tran r033 when v(lane0_ph3)='vdd/2' rise=8
.meas tran r034 when v(lane0_ph3)='vdd/2' rise=9
.meas tran f030 when v(lane0_ph3)='vdd/2' fall=5
.meas tran f031 when v(lane0_ph3)='vdd/2' fall=6
.meas tran f032 when v(lane0_ph3)='vdd/2' fall=7
.meas tran f033 when v(lane0_ph3)='vdd/2' fall=8

* lane 0 duty cycle in percent
.meas tran d000 param='100*(f000-r000)/(r001-r000)'
.meas tran d001 param='100*(f001-r001)/(r002-r001)'
.meas tran d002 param='100*(f002-r002)/(r003-r002)'
.meas tran d003 param='100*(f003-r003)/(r004-r003)'
.meas tran d010 param='100*(f010-r010)/(r011-r010)'
.meas tran d011 param='100*(f011-r011)/(r012-r011)'
.meas tran d012 param='100*(f012-r012)/(r013-r012)'
.meas tran d013 param='100*(f013-r013)/(r014-r013)'
.meas tran d020 param='100*(f020-r020)/(r021-r020)'
.meas tran d021 param='100*(f021-r021)/(r022-r021)'
.meas tran d022 param='100*(f022-r022)/(r023-r022)'
.meas tran d023 param='100*(f023-r023)/(r024-r023)'
.meas tran d030 param='100*(f030-r030)/(r031-r030)'
.meas tran d031 param='100*(f031-r031)/(r032-r031)'
.meas tran d032 param='100*(f032-r032)/(r033-r032)'
.meas tran d033 param='100*(f033-r033)/(r034-r033)'

* lane 0 phase spacings in ps
.meas tran s000 param='1e12*(r010-r000)'
.meas tran s010 param='1e12*(r020-r010)'
.meas tran s020 param='1e12*(r030-r020)'
.meas tran s030 param='1e12*(r001-r030)'
.meas tran s001 param='1e12*(r011-r001)'
.meas tran s011 param='1e12*(r021-r011)'
.meas tran s021 param='1e12*(r031-r021)'
.meas tran s031 param='1e12*(r002-r031)'
.meas tran s002 param='1e12*(r012-r002)'
.meas tran s012 param='1e12*(r022-r012)'
.meas tran s022 param='1e12*(r032-r022)'
.meas tran s032 param='1e12*(r003-r032)'
.meas tran s003 param='1e12*(r013-r003)'
.meas tran s013 param='1e12*(r023-r013)'
.meas tran s023 param='1e12*(r033-r023)'
.meas tran s033 param='1e12*(r004-r033)'

* lane 3 edges
.meas tran r300 when v(lane3_ph0)='vdd/2' rise=5
.meas tran r301 when v(lane3_ph0)='vdd/2' rise=6
.meas tran r302 when v(lane3_ph0)='vdd/2' rise=7
.meas tran r303 when v(lane3_ph0)='vdd/2' rise=8
.meas tran r304 when v(lane3_ph0)='vdd/2' rise=9
.meas tran f300 when v(lane3_ph0)='vdd/2' fall=5
.meas tran f301 when v(lane3_ph0)='vdd/2' fall=6
.meas tran f302 when v(lane3_ph0)='vdd/2' fall=7
.meas tran f303 when v(lane3_ph0)='vdd/2' fall=8
.meas tran r310 when v(lane3_ph1)='vdd/2' rise=5
.meas tran r311 when v(lane3_ph1)='vdd/2' rise=6
.meas tran r312 when v(lane3_ph1)='vdd/2' rise=7
.meas tran r313 when v(lane3_ph1)='vdd/2' rise=8
.meas tran r314 when v(lane3_ph1)='vdd/2' rise=9
.meas tran f310 when v(lane3_ph1)='vdd/2' fall=5
.meas tran f311 when v(lane3_ph1)='vdd/2' fall=6
.meas tran f312 when v(lane3_ph1)='vdd/2' fall=7
.meas tran f313 when v(lane3_ph1)='vdd/2' fall=8
.meas tran r320 when v(lane3_ph2)='vdd/2' rise=5
.meas tran r321 when v(lane3_ph2)='vdd/2' rise=6
.meas tran r322 when v(lane3_ph2)='vdd/2' rise=7
.meas tran r323 when v(lane3_ph2)='vdd/2' rise=8
.meas tran r324 when v(lane3_ph2)='vdd/2' rise=9
.meas tran f320 when v(lane3_ph2)='vdd/2' fall=5
.meas tran f321 when v(lane3_ph2)='vdd/2' fall=6
.meas tran f322 when v(lane3_ph2)='vdd/2' fall=7
.meas tran f323 when v(lane3_ph2)='vdd/2' fall=8
.meas tran r330 when v(lane3_ph3)='vdd/2' rise=5
.meas tran r331 when v(lane3_ph3)='vdd/2' rise=6
.meas tran r332 when v(lane3_ph3)='vdd/2' rise=7
.meas tran r333 when v(lane3_ph3)='vdd/2' rise=8
.meas tran r334 when v(lane3_ph3)='vdd/2' rise=9
.meas tran f330 when v(lane3_ph3)='vdd/2' fall=5
.meas tran f331 when v(lane3_ph3)='vdd/2' fall=6
.meas tran f332 when v(lane3_ph3)='vdd/2' fall=7
.meas tran f333 when v(lane3_ph3)='vdd/2' fall=8

* lane 3 duty cycle in percent
.meas tran d300 param='100*(f300-r300)/(r301-r300)'
.meas tran d301 param='100*(f301-r301)/(r302-r301)'
.meas tran d302 param='100*(f302-r302)/(r303-r302)'
.meas tran d303 param='100*(f303-r303)/(r304-r303)'
.meas tran d310 param='100*(f310-r310)/(r311-r310)'
.meas tran d311 param='100*(f311-r311)/(r312-r311)'
.meas tran d312 param='100*(f312-r312)/(r313-r312)'
.meas tran d313 param='100*(f313-r313)/(r314-r313)'
.meas tran d320 param='100*(f320-r320)/(r321-r320)'
.meas tran d321 param='100*(f321-r321)/(r322-r321)'
.meas tran d322 param='100*(f322-r322)/(r323-r322)'
.meas tran d323 param='100*(f323-r323)/(r324-r323)'
.meas tran d330 param='100*(f330-r330)/(r331-r330)'
.meas tran d331 param='100*(f331-r331)/(r332-r331)'
.meas tran d332 param='100*(f332-r332)/(r333-r332)'
.meas tran d333 param='100*(f333-r333)/(r334-r333)'

* lane 3 phase spacings in ps
.meas tran s300 param='1e12*(r310-r300)'
.meas tran s310 param='1e12*(r320-r310)'
.meas tran s320 param='1e12*(r330-r320)'
.meas tran s330 param='1e12*(r301-r330)'
.meas tran s301 param='1e12*(r311-r301)'
.meas tran s311 param='1e12*(r321-r311)'
.meas tran s321 param='1e12*(r331-r321)'
.meas tran s331 param='1e12*(r302-r331)'
.meas tran s302 param='1e12*(r312-r302)'
.meas tran s312 param='1e12*(r322-r312)'
.meas tran s322 param='1e12*(r332-r322)'
.meas tran s332 param='1e12*(r303-r332)'
.meas tran s303 param='1e12*(r313-r303)'
.meas tran s313 param='1e12*(r323-r313)'
.meas tran s323 param='1e12*(r333-r323)'
.meas tran s333 param='1e12*(r304-r333)'

* combiner high time against half an output period, in ps
.meas tran high0 trig v(ph0) val='vdd/2' rise=5 targ v(ph0) val='vdd/2' fall=5
.meas tran skew0 param='1e12*(high0-period/8)'
.meas tran high1 trig v(ph1) val='vdd/2' rise=5 targ v(ph1) val='vdd/2' fall=5
.meas tran skew1 param='1e12*(high1-period/8)'
.meas tran high2 trig v(ph2) val='vdd/2' rise=5 targ v(ph2) val='vdd/2' fall=5
.meas tran skew2 param='1e12*(high2-period/8)'
.meas tran high3 trig v(ph3) val='vdd/2' rise=5 targ v(ph3) val='vdd/2' fall=5
.meas tran skew3 param='1e12*(high3-period/8)'

* gate charge drawn from tap0, tap16, mid1 and mid17, in fF
.meas tran qtap0 integ i(vtap0) from=9n to=10n
.meas tran qtap16 integ i(vtap16) from=9n to=10n
.meas tran qmid1 integ i(vmid1) from=9.25n to=10.25n
.meas tran qmid17 integ i(vmid17) from=9.25n to=10.25n

* figures
.meas tran lane0_spacing01_ps param='s000'
.meas tran lane0_spacing12_ps param='s010'
.meas tran lane0_spacing23_ps param='s020'
.meas tran lane0_spacing30_ps param='s030'
.meas tran lane3_spacing01_ps param='s300'
.meas tran lane3_spacing12_ps param='s310'
.meas tran lane3_spacing23_ps param='s320'
.meas tran lane3_spacing30_ps param='s330'
.meas tran duty_min_pct param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(d000,d001),d002),d003),d010),d011),d012),d013),d020),d021),d022),d023),d030),d031),d032),d033),d300),d301),d302),d303),d310),d311),d312),d313),d320),d321),d322),d323),d330),d331),d332),d333)'
.meas tran duty_max_pct param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(d000,d001),d002),d003),d010),d011),d012),d013),d020),d021),d022),d023),d030),d031),d032),d033),d300),d301),d302),d303),d310),d311),d312),d313),d320),d321),d322),d323),d330),d331),d332),d333)'
.meas tran spacing_err_ps param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(abs(s000-1e12*period/16),abs(s001-1e12*period/16)),abs(s002-1e12*period/16)),abs(s003-1e12*period/16)),abs(s010-1e12*period/16)),abs(s011-1e12*period/16)),abs(s012-1e12*period/16)),abs(s013-1e12*period/16)),abs(s020-1e12*period/16)),abs(s021-1e12*period/16)),abs(s022-1e12*period/16)),abs(s023-1e12*period/16)),abs(s030-1e12*period/16)),abs(s031-1e12*period/16)),abs(s032-1e12*period/16)),abs(s033-1e12*period/16)),abs(s300-1e12*period/16)),abs(s301-1e12*period/16)),abs(s302-1e12*period/16)),abs(s303-1e12*period/16)),abs(s310-1e12*period/16)),abs(s311-1e12*period/16)),abs(s312-1e12*period/16)),abs(s313-1e12*period/16)),abs(s320-1e12*period/16)),abs(s321-1e12*period/16)),abs(s322-1e12*period/16)),abs(s323-1e12*period/16)),abs(s330-1e12*period/16)),abs(s331-1e12*period/16)),abs(s332-1e12*period/16)),abs(s333-1e12*period/16))'
.meas tran combiner_skew_ps param='max(max(max(abs(skew0),abs(skew1)),abs(skew2)),abs(skew3))'
.meas tran tap0_load_ff param='-1e15*qtap0/vdd'
.meas tran tap16_load_ff param='-1e15*qtap16/vdd'
.meas tran mid1_load_ff param='1e15*qmid1/vdd'
.meas tran mid17_load_ff param='1e15*qmid17/vdd'
.meas tran icombiner avg i(vddc) from=9n to=17n
.meas tran ispine avg i(vdds) from=9n to=17n
.meas tran combiner_power_mw param='-1e3*icombiner*vdd'
.meas tran spine_power_mw param='-1e3*ispine*vdd'
.end
