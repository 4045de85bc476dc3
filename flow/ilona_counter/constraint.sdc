current_design ilona_counter

# CLOCKS
create_clock -name clk_div -period 5.0 [get_ports clk_div]
create_clock -name clk_ref -period 20.0 [get_ports clk_ref]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT BUDGETS
# The delays count from the registers' mean clk_ref arrival once the tree is built.
source /opt/signoff/sdc.tcl
set reference [at_mean_arrival clk_ref]
set inputs [get_ports {start n_cycles[*] rst_n}]
set outputs [get_ports {count[*] done}]
set_input_delay {*}$reference -max 4.0 $inputs
set_input_delay {*}$reference -min 0.5 $inputs
set_output_delay {*}$reference -max 4.0 $outputs
set_output_delay {*}$reference -min 0.0 $outputs

# CROSSINGS
# The two clocks are asynchronous. The Gray count into clk_ref is bounded to one clk_div period
# without clock latency, so that a sample sees at most two adjacent codes. It has no hold check.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks clk_div] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_div] -to [get_clocks clk_ref]

# rst_n is released asynchronously to clk_div, whose own synchroniser settles it. Its path there
# is bounded to one clk_ref period, input delay included, and its removal is not checked.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports rst_n] -to [get_clocks clk_div]
set_false_path -hold -from [get_ports rst_n] -to [get_clocks clk_div]
