current_design ctrl

# CLOCK
create_clock -name clk -period 40 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]

# PINS
# sel, test_en and edge_rate are asynchronous and land on the synchroniser, and tp
# passes one gate to tp_gated, so a fifth of the period each side is ample.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay 8 -clock clk $inputs
set_input_transition 1 $inputs
set_output_delay 8 -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
