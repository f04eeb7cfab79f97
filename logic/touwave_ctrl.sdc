# touwave_ctrl: 62.4 MHz, the UWB chip clock divided by 8

current_design touwave_ctrl

set period 16.03
set requests [get_ports {enable_request low_gain_request}]
set outputs [get_ports {enable low_gain fast_settle ready}]

# clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# The hook after clock tree synthesis sets ::clock_tree_built and reads this
# file again, so timing repair from then on sees the real tree.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# outputs
set_output_delay -max [expr {0.2 * $period}] -clock clk $outputs
set_output_delay -min 0 -clock clk $outputs

# The requests and rst_n are asynchronous to clk and each enters through a
# two-flop synchroniser (rst_n is asserted at once and released through
# reset_sync), so they get no hold or removal check. Their path to the first
# stage is bounded at 2 ns instead, so requests that change together reach
# their synchronisers within one clock of each other and the latency stays
# at two to three cycles.
set_input_delay 0 -clock clk [concat $requests [get_ports rst_n]]
set_max_delay 2.0 -ignore_clock_latency -from [concat $requests [get_ports rst_n]]
set_false_path -hold -from [concat $requests [get_ports rst_n]]
