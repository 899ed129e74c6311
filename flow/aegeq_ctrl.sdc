# Constraints of the control logic: a 500 MHz clock, hold asynchronous, 5% derate early and late.
source /opt/signoff/sdc.tcl

set period 2.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# The outputs drive the level shifters into the lane.
set_load 0.01 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets count from the mean clock arrival at the registers once the tree is built.
set outside [at_mean_arrival clk]
# rst_n comes from the vdig domain's reset, released in step with clk.
set_input_delay {*}$outside -max [expr {0.2 * $period}] [get_ports rst_n]
set_input_delay {*}$outside -min 0.05 [get_ports rst_n]
set_output_delay {*}$outside -max [expr {0.2 * $period}] [get_ports {en1 en2 freeze adapt}]
set_output_delay {*}$outside -min 0.0 [get_ports {en1 en2 freeze adapt}]

# hold is asynchronous and enters through a two-flop synchroniser. Its nominal input delay only gives the
# first flop a clock; one period from the pin, clock latency aside, bounds that path instead, and no hold
# check applies to it.
set_input_delay {*}$outside 0.0 [get_ports hold]
set_max_delay $period -ignore_clock_latency -from [get_ports hold]
set_false_path -hold -from [get_ports hold]
