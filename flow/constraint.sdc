current_design goolic_counter

# CLOCKS
# clk_period (clk_cco) comes first because the flow takes synthesis's target from it.
set clk_period 20.0
set ref_period 30517.578
create_clock -name clk_cco -period $clk_period [get_ports clk_cco]
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set async_inputs [get_ports {rst_n en}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]
set_input_delay -clock clk_ref 0.0 $async_inputs
set_output_delay -clock clk_ref -max 2.0 [all_outputs]
set_output_delay -clock clk_ref -min 0.0 [all_outputs]

# ASYNCHRONOUS INPUTS
# rst_n and en reach only reset and set pins, and their release is synchronised in
# each domain. A clk_cco period bounds the path instead of a clock relation, and
# the hold (removal) side has no meaning for a signal with no launch edge.
set_max_delay -ignore_clock_latency $clk_period -from $async_inputs
set_false_path -hold -from $async_inputs

# CLOCK CROSSINGS
# The clocks are asynchronous, and every crossing lands on a two-flop synchroniser.
# Clock groups would leave the Gray count's bit skew untimed, so each direction is
# bounded by a clk_cco period of data path, with no hold check.
set_max_delay -ignore_clock_latency $clk_period -from [get_clocks clk_cco] -to [get_clocks clk_ref]
set_max_delay -ignore_clock_latency $clk_period -from [get_clocks clk_ref] -to [get_clocks clk_cco]
set_false_path -hold -from [get_clocks clk_cco] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_cco]
