* tapsamp, behavioural: five XSPICE flip-flops clocked by tap 0
.subckt tapsamp tapbuf0 tapbuf4 tapbuf6 tapbuf10 tapbuf15 tapbuf17 s4 s6 s10 s15 s17 VDD VSS
ain [tapbuf0 tapbuf4 tapbuf6 tapbuf10 tapbuf15 tapbuf17] [dclk d4 d6 d10 d15 d17] samp_adc
af4 d4 dclk null dnull q4 nq4 samp_dff
af6 d6 dclk null dnull q6 nq6 samp_dff
af10 d10 dclk null dnull q10 nq10 samp_dff
af15 d15 dclk null dnull q15 nq15 samp_dff
af17 d17 dclk null dnull q17 nq17 samp_dff
aout [q4 q6 q10 q15 q17] [s4 s6 s10 s15 s17] samp_dac
.model samp_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model samp_dac dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.model samp_dff d_dff(clk_delay=50p rise_delay=1p fall_delay=1p)
.ends
