# Corner bank and mode control, constraints

create_clock -name clk -period 10.0 [get_ports clk]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# port loads
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

# SoC register on the same clock
# The delays count from the clock's root, as if the SoC's register sat ahead of this block's
# tree, so hold on the inputs covers the tree's whole insertion delay.
set_input_delay -clock clk -max 3.0 $inputs
set_input_delay -clock clk -min 0.1 $inputs
set_output_delay -clock clk -max 3.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# rst_n may be released at any time, and the two-flop synchronizer resolves it, so its removal
# check is dropped. Recovery keeps the wire within one period.
set_false_path -hold -from [get_ports rst_n]
