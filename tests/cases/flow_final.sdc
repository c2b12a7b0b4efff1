###############################################################################
# Created by write_sdc
###############################################################################
current_design fairtap_ctrl
create_clock -name clk_half -period 14.2800 [get_ports {clk_half}]
set_clock_uncertainty -setup 0.2000 clk_half
set_propagated_clock [get_clocks {clk_half}]
set_input_delay 5.7120 -clock [get_clocks {clk_half}] -max -add_delay [get_ports {addr[0]}]
set_load -pin_load 0.0200 [get_ports {rdata[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
