* tapsamp, behavioural: five XSPICE flip-flops clocked by tap 0
.subckt tapsamp tapbuf0 tapbuf4 tapbuf5 tapbuf11 tapbuf15 tapbuf17 s4 s5 s11 s15 s17 VDD VSS
ain [tapbuf0 tapbuf4 tapbuf5 tapbuf11 tapbuf15 tapbuf17] [dclk d4 d5 d11 d15 d17] samp_adc
af4 d4 dclk null dnull q4 nq4 samp_dff
af5 d5 dclk null dnull q5 nq5 samp_dff
af11 d11 dclk null dnull q11 nq11 samp_dff
af15 d15 dclk null dnull q15 nq15 samp_dff
af17 d17 dclk null dnull q17 nq17 samp_dff
aout [q4 q5 q11 q15 q17] [s4 s5 s11 s15 s17] samp_dac
.model samp_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model samp_dac dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.model samp_dff d_dff(clk_delay=50p rise_delay=1p fall_delay=1p)
.ends
