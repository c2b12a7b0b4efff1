* clkdiv, behavioural: XSPICE toggle flip-flop
* clkdiv_fit_delay is the ref_sq to clk_half delay of the corner, a global parameter that the
* bench writes from the parameter file. The bridges take 26 ps of it.
.subckt clkdiv ref_sq clk_half VDD VSS
ain [ref_sq] [dclk] div_adc
aff dnq dclk null dnull dq dnq div_dff
aout [dq] [clk_half] div_dac
.model div_adc adc_bridge(in_low={vdd/2 - 0.05} in_high={vdd/2 + 0.05} rise_delay=1p fall_delay=1p)
.model div_dac dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model div_dff d_dff(clk_delay={clkdiv_fit_delay - 26p} rise_delay=1p fall_delay=1p ic=0)
.ends
