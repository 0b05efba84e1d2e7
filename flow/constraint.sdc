source /opt/signoff/sdc.tcl

set clk_period 100.0

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORT ELECTRICAL
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]                ;# pF
set_max_fanout 8 [current_design]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT BUDGETS
# Counted from the mean clock arrival at the registers once the tree is built.
set outside [at_mean_arrival clk]
set synchronous_inputs [get_ports cmp]
set asynchronous_inputs [get_ports {rst_n en}]

set_input_delay {*}$outside -max 20.0 $synchronous_inputs
set_input_delay {*}$outside -min 0.1 $synchronous_inputs
set_output_delay {*}$outside -max 20.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# rst_n and en clear the registers at once, and the enable synchroniser holds
# the search in reset for two clocks after either is released, so they keep a
# bound but no hold check.
set_input_delay {*}$outside 0.0 $asynchronous_inputs
set_max_delay 10.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
