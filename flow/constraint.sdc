# komtra_ctrl timing constraints

current_design komtra_ctrl

# clocks
set logic_period 13.333
set count_period 26.667

create_clock -name clk -period $logic_period [get_ports clk]
create_clock -name clk_count -period $count_period [get_ports clk_count]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_load 0.05 [get_ports en]
# Each band bit drives its bank switches and a 0.1 pF MIM to vss inside vco_core.
set_load 0.25 [get_ports {band[*]}]

# Outputs are levels to the analog blocks and the pins, and every one of them is
# registered on clk except lock. They are given 30% of the period outside.
set output_budget [expr {0.3 * $logic_period}]
set_output_delay -max $output_budget -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# The logic clock is the reference over 2 and clk_count is the oscillator over 128.
# They have no fixed phase, and during the search not even a fixed ratio. The only
# crossings are run and gate, each into a two-flop synchronizer, so each direction
# is bounded to one logic period and has no hold check.
set_max_delay -ignore_clock_latency $logic_period -from [get_clocks clk] -to [get_clocks clk_count]
set_max_delay -ignore_clock_latency $logic_period -from [get_clocks clk_count] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks clk_count]
set_false_path -hold -from [get_clocks clk_count] -to [get_clocks clk]

# Every input other than the clocks is asynchronous to both of them: the serial port
# (sclk is sampled as data), the analog flags into their synchronizers, rst_n into
# the reset synchronizers and ref_ok into the lost-reference flag. The input delay
# of 0 on clk only gives each path a start. None has a hold check.
set async_inputs [get_ports {rst_n sclk csn sdi late amp_ok vc_lo vc_hi ref_ok}]
set_input_delay 0 -clock clk $async_inputs
set_false_path -hold -from $async_inputs

# Inputs into synchronizers are bounded to 2 ns from the pin to the first stage. That
# keeps sclk, csn and sdi within 2 ns of each other at their synchronizers, against
# the 50 ns for which sdi is stable around an sclk rise at 10 MHz.
set async_bound 2.0
set_max_delay -ignore_clock_latency $async_bound \
  -from [get_ports {rst_n sclk csn sdi late amp_ok vc_lo vc_hi}]

# ref_ok reaches a register only at the asynchronous set of the lost-reference flag,
# whose release is synchronized, so that path is bounded to one logic period like
# the clock crossings.
set_max_delay -ignore_clock_latency $logic_period -from [get_ports ref_ok]

# A fall of ref_ok clears lock through gates alone, with the logic clock stopped.
# OpenSTA takes lock's output budget off a path delay to that port, so this bound
# is the asynchronous bound plus that budget.
set_max_delay -ignore_clock_latency [expr {$async_bound + $output_budget}] \
  -from [get_ports ref_ok] -to [get_ports lock]
