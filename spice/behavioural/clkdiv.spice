* clkdiv, behavioural: XSPICE toggle flip-flop
.subckt clkdiv ref_sq clk_half VDD VSS
ain [ref_sq] [dclk] div_adc
aff dnq dclk null dnull dq dnq div_dff
aout [dq] [clk_half] div_dac
.model div_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model div_dac dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.model div_dff d_dff(clk_delay=80p rise_delay=1p fall_delay=1p ic=0)
.ends
