###############################################################################
# Created by write_sdc
###############################################################################
current_design readout
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 8.0000 [get_ports {clk}]
create_clock -name sample_clk -period 4.0000 [get_ports {rst_n}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.1000 -clock [get_clocks {clk}] -min -add_delay [get_ports {fine[0]}]
set_input_delay 1.5000 -clock [get_clocks {clk}] -max -add_delay [get_ports {fine[0]}]
set_output_delay -0.3000 -clock [get_clocks {clk}] -min -add_delay [get_ports {valid}]
set_output_delay 1.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {valid}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0050 [get_ports {valid}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
