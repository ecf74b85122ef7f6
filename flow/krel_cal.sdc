# CLOCK
create_clock -name clk -period 40.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT BUDGETS
# Budgets count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The comparator settles at most 15 ns after the strobe rises, and the logic reads it one
# period after that edge. It may change right after the reading edge, when the strobe falls.
set_input_delay {*}$outside -max 16.0 [get_ports slow]
set_input_delay {*}$outside -min 0.0 [get_ports slow]

# Reset and request are asynchronous and enter through synchronisers. Their paths keep a
# bound well inside the period and no hold check.
set asynchronous [get_ports {rst_n cal_req}]
set_input_delay {*}$outside 0.0 $asynchronous
set_max_delay 10.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# The analog blocks take the outputs through their own buffers.
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
