# ==============================================================================
# constraint.sdc: 50 MHz constraints of the wake-up sequencer
# ==============================================================================

set period       20.0
set input_max    4.0
set input_min    0.0
set output_max   4.0
set output_min   0.0
set output_load  0.010

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [get_clocks clk]
}

# ------------------------------------------------------------------------------
# Derate, drivers and loads
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load $output_load [all_outputs]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set outside [list -clock clk]

# rst_n clears every flop directly, so it meets recovery and removal checks
set_input_delay  {*}$outside -max $input_max [get_ports rst_n]
set_input_delay  {*}$outside -min $input_min [get_ports rst_n]

# The mode flops load margin at every edge before mirror enable, so it is
# timed as a host output clocked by clk, like rst_n.
set_input_delay  {*}$outside -max $input_max [get_ports {margin[*]}]
set_input_delay  {*}$outside -min $input_min [get_ports {margin[*]}]

set_output_delay {*}$outside -max $output_max [all_outputs]
set_output_delay {*}$outside -min $output_min [all_outputs]
