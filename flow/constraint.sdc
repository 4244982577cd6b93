source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Repair and the final timing both see every delay spread by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# Ports meet kit buffers (buf_2 in circuits/channel.spice); 10 fF is one buf_2 input and its wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set outside [at_mean_arrival clk]

# COMPARATOR
# cmp changes only after strobe rises, once the comparator has decided and its set-reset latch has
# flipped, and is sampled on the next edge. The comparator gets half a period, and its earliest
# change, through strobe's register, two buffers and a decision, is taken as 1 ns.
set_input_delay {*}$outside -max 50 [get_ports cmp]
set_input_delay {*}$outside -min 1 [get_ports cmp]

# ANALOG OUTPUTS
# The logic gets 10 ns from the clock, and the DAC and comparator the other 90.
set outputs [get_ports {code[*] half strobe done band_up band_down}]
set_output_delay {*}$outside -max 90 $outputs
set_output_delay {*}$outside -min 0 $outputs

# ASYNCHRONOUS INPUTS
# A clock gives them a start for the bounds below, which ignore its latency.
set_input_delay 0 -clock clk [get_ports {en track rst_n}]

# en and track enter two-flop synchronisers, so hold does not apply; the bound keeps their wires short.
set_max_delay 10 -ignore_clock_latency -from [get_ports {en track}]
set_false_path -hold -from [get_ports {en track}]

# rst_n is released asynchronously, so removal is waived and recovery is bounded instead of timed.
# Until a request has passed the synchroniser, every register outside it keeps its reset value, so a
# release that reaches them on different edges changes nothing there and can only delay the request
# by a cycle. The bound keeps that spread well under a cycle.
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
