# Control logic constraints

current_design pf_ctrl

# Virtual clock for the input-to-output paths
# The outputs must settle long before the 1 us wake window of the filter, so 10 ns is ample and still
# catches a gross error such as an unbuffered clamp line.
set clk_period 10.0
create_clock -name vclk -period $clk_period

# Launch and capture budgets
set_input_delay [expr {0.2 * $clk_period}] -clock vclk [all_inputs]
set_output_delay [expr {0.2 * $clk_period}] -clock vclk [all_outputs]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [get_ports {D[*] DB[*]}]
set_load 0.3 [get_ports {PD PDB}]

# Derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
