# =============================================================================
# readout.sdc   Readout timing at 125 MHz
# =============================================================================

current_design readout

# =============================================================================
# Clock
# =============================================================================

set clk_period 8.0
create_clock -name clk -period $clk_period [get_ports clk]

# On-chip variation on cells and nets, data and clock
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# =============================================================================
# Inputs
# =============================================================================

# The sense amplifiers resolve 0.1 ns to 1.5 ns after the clock edge. The
# reset is given the same window.
set data_inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay -clock clk -min 0.1 $data_inputs
set_input_delay -clock clk -max 1.5 $data_inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $data_inputs

# =============================================================================
# Outputs
# =============================================================================

# A downstream sg13g2_dfrbp_1 on the same clock needs up to 0.3 ns of setup
# at the slow corner and 0.3 ns of hold. The rest of the 1.0 ns covers the
# wire and the skew between the two blocks.
set_output_delay -clock clk -max  1.0 [all_outputs]
set_output_delay -clock clk -min -0.3 [all_outputs]
set_load 0.005 [all_outputs]
