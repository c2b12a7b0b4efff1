* combiner, behavioural: XSPICE pulse-set, pulse-reset latches
.subckt combiner tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11 mid12 mid13 mid14 mid15 mid16 mid17
+ ph0 ph1 ph2 ph3 VDD VSS
* Mid nodes are read at a high threshold, so a falling tap and its rising mid
* never overlap into a false pulse.
atap [tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16]
+ [dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dt16] comb_adc
amid [mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11 mid12 mid13 mid14 mid15 mid16 mid17]
+ [dm1 dm2 dm3 dm4 dm5 dm6 dm7 dm8 dm9 dm10 dm11 dm12 dm13 dm14 dm15 dm16 dm17] comb_adc_mid
apulse0 [dt0 dm1] dp0 comb_and
apulse1 [dt1 dm2] dp1 comb_and
apulse2 [dt2 dm3] dp2 comb_and
apulse3 [dt3 dm4] dp3 comb_and
apulse4 [dt4 dm5] dp4 comb_and
apulse5 [dt5 dm6] dp5 comb_and
apulse6 [dt6 dm7] dp6 comb_and
apulse7 [dt7 dm8] dp7 comb_and
apulse8 [dt8 dm9] dp8 comb_and
apulse9 [dt9 dm10] dp9 comb_and
apulse10 [dt10 dm11] dp10 comb_and
apulse11 [dt11 dm12] dp11 comb_and
apulse12 [dt12 dm13] dp12 comb_and
apulse13 [dt13 dm14] dp13 comb_and
apulse14 [dt14 dm15] dp14 comb_and
apulse15 [dt15 dm16] dp15 comb_and
aset0 [dp0 dp4 dp8 dp12] dset0 comb_or
arst0 [dp2 dp6 dp10 dp14] drst0 comb_or
alatch0 dzero dzero dset0 drst0 dq0 dnq0 comb_dff
aset1 [dp1 dp5 dp9 dp13] dset1 comb_or
arst1 [dp3 dp7 dp11 dp15] drst1 comb_or
alatch1 dzero dzero dset1 drst1 dq1 dnq1 comb_dff
aset2 [dp2 dp6 dp10 dp14] dset2 comb_or
arst2 [dp4 dp8 dp12 dp0] drst2 comb_or
alatch2 dzero dzero dset2 drst2 dq2 dnq2 comb_dff
aset3 [dp3 dp7 dp11 dp15] dset3 comb_or
arst3 [dp5 dp9 dp13 dp1] drst3 comb_or
alatch3 dzero dzero dset3 drst3 dq3 dnq3 comb_dff
azero dzero comb_low
aout [dq0 dq1 dq2 dq3] [ph0 ph1 ph2 ph3] comb_dac
.model comb_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model comb_adc_mid adc_bridge(in_low=1.25 in_high=1.35 rise_delay=1p fall_delay=1p)
.model comb_dac dac_bridge(out_low=0 out_high=1.8 t_rise=60p t_fall=60p)
.model comb_and d_and(rise_delay=40p fall_delay=40p)
.model comb_or d_or(rise_delay=20p fall_delay=20p)
.model comb_dff d_dff(set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p)
.model comb_low d_pulldown(load=0)
.ends
