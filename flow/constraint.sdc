# fairtap_ctrl constraints
current_design fairtap_ctrl

# clk_half at its fastest, from a 140 MHz reference
set period 14.28
create_clock -name clk_half -period $period [get_ports clk_half]
set_clock_uncertainty -setup 0.2 [get_clocks clk_half]
set_clock_uncertainty -hold 0.05 [get_clocks clk_half]

# 5% on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Register port
# The host writes and reads the registers from its own clk_half flops across the top level,
# so each side gets 40% of the period and the inputs get no hold credit.
set host_inputs [get_ports {addr[*] wdata[*] we}]
set host_outputs [get_ports {rdata[*]}]
set_input_delay -clock clk_half -max [expr {0.4 * $period}] $host_inputs
set_input_delay -clock clk_half -min 0 $host_inputs
set_output_delay -clock clk_half -max [expr {0.4 * $period}] $host_outputs
set_output_delay -clock clk_half -min 0 $host_outputs

# Analog side
# The comparators, the tap samples and rst_n change at any time and land on two-flop
# synchronisers, and the line, the pump and the SoC take the outputs as levels. So these
# ports get a plain delay bound instead of a share of the period, and no hold check.
set async_bound 2.0
set async_inputs [get_ports {rst_n vlow vhigh vguard s4 s5 s11 s15 s17}]
set async_outputs [get_ports {band[*] park arm lock cal_fail}]
set_max_delay $async_bound -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
set_max_delay $async_bound -ignore_clock_latency -to $async_outputs
set_false_path -hold -to $async_outputs
