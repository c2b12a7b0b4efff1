* spine, behavioural: 60 ps of trunk per lane pitch behind a 150 ps repeater
.subckt spine ph0 ph1 ph2 ph3
+ lane0_ph0 lane0_ph1 lane0_ph2 lane0_ph3 lane1_ph0 lane1_ph1 lane1_ph2 lane1_ph3 lane2_ph0 lane2_ph1 lane2_ph2 lane2_ph3 lane3_ph0 lane3_ph1 lane3_ph2 lane3_ph3
+ VDD VSS
ain [ph0 ph1 ph2 ph3] [d0 d1 d2 d3] spine_adc
abuf0_0 d0 dl0_0 spine_buf0
abuf0_1 d1 dl0_1 spine_buf0
abuf0_2 d2 dl0_2 spine_buf0
abuf0_3 d3 dl0_3 spine_buf0
abuf1_0 d0 dl1_0 spine_buf1
abuf1_1 d1 dl1_1 spine_buf1
abuf1_2 d2 dl1_2 spine_buf1
abuf1_3 d3 dl1_3 spine_buf1
abuf2_0 d0 dl2_0 spine_buf2
abuf2_1 d1 dl2_1 spine_buf2
abuf2_2 d2 dl2_2 spine_buf2
abuf2_3 d3 dl2_3 spine_buf2
abuf3_0 d0 dl3_0 spine_buf3
abuf3_1 d1 dl3_1 spine_buf3
abuf3_2 d2 dl3_2 spine_buf3
abuf3_3 d3 dl3_3 spine_buf3
aout [dl0_0 dl0_1 dl0_2 dl0_3 dl1_0 dl1_1 dl1_2 dl1_3 dl2_0 dl2_1 dl2_2 dl2_3 dl3_0 dl3_1 dl3_2 dl3_3]
+ [lane0_ph0 lane0_ph1 lane0_ph2 lane0_ph3 lane1_ph0 lane1_ph1 lane1_ph2 lane1_ph3 lane2_ph0 lane2_ph1 lane2_ph2 lane2_ph3 lane3_ph0 lane3_ph1 lane3_ph2 lane3_ph3] spine_dac
.model spine_buf0 d_buffer(rise_delay=210p fall_delay=210p)
.model spine_buf1 d_buffer(rise_delay=270p fall_delay=270p)
.model spine_buf2 d_buffer(rise_delay=330p fall_delay=330p)
.model spine_buf3 d_buffer(rise_delay=390p fall_delay=390p)
.model spine_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model spine_dac dac_bridge(out_low=0 out_high=1.8 t_rise=80p t_fall=80p)
.ends
