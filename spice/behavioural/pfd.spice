* pfd, behavioural: XSPICE flip-flops with a 150 ps reset delay and arming on tap 8
.subckt pfd pfdbuf0 pfdbuf16 pfdbuf8 arm vctrl up upb dn dnb VDD VSS
ain [pfdbuf0 pfdbuf16 pfdbuf8 arm] [dref dfb dclk8 darm] pfd_adc
ahigh dhigh pfd_high
aarm dhigh dclk8 null darmclr darmed dnarmed pfd_dff
aarmclr darm darmclr pfd_inv
aup dhigh dref null drst dup dupb pfd_dff
adn dhigh dfb null drst ddn ddnb pfd_dff
aboth [dup ddn] dboth pfd_and
arst [dboth dnarmed] drst pfd_or
aout [dup dupb ddn ddnb] [up upb dn dnb] pfd_dac
.model pfd_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model pfd_dac dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.model pfd_high d_pullup(load=0)
.model pfd_dff d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p)
.model pfd_inv d_inverter(rise_delay=1p fall_delay=1p)
.model pfd_and d_and(rise_delay=120p fall_delay=120p)
.model pfd_or d_or(rise_delay=1p fall_delay=1p)
.ends
