# dewcim_ctrl: 100 MHz; ports budgeted like the port example of signoff's timing notes (inputs
# 0.1 to 2 ns and outputs 0 to 2 ns outside the block, sg13g2_buf_4 drivers, 10 fF loads);
# 5 % derates, early and late, on cells and nets.
current_design dewcim_ctrl

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
# Uncertainty as a margin for jitter and the tree's own estimate.
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.010 [all_outputs]

# rst_n and pd are asynchronous, but their release is timed (recovery and removal) like any input.
set_input_delay -clock clk -max 2.0 $inputs
set_input_delay -clock clk -min 0.1 $inputs
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
