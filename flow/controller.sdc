# Controller constraints, 500 kHz CLK

source /opt/signoff/sdc.tcl

current_design controller

# clock
create_clock -name clk -period 2000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set outside [at_mean_arrival clk]

# The comparator's decision (D) moves a few ns after the rising edge and is taken on the
# falling edge. It gets a 100 ns budget, and its setup check runs against half a period.
set_input_delay {*}$outside -max 100 [get_ports d]
set_input_delay {*}$outside -min 1 [get_ports d]

# Every output settles at least 20 ns ahead of the next rising edge, for the analog switch drivers.
set_output_delay {*}$outside -max 20 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# asynchronous inputs
# PD and RESET_N reach the registers' set and reset pins and, through the sleep term, ZERO_N,
# PARK and BIAS_HOLD at any time. M_SEL enters a two-flop synchroniser. Each keeps a 50 ns bound
# and has no hold check, because it is unrelated to CLK. The zero input delay only gives the
# paths a launch clock, because the timer leaves a bound from an unclocked port untimed.
set async_inputs [get_ports {pd reset_n m_sel[*]}]
set_input_delay {*}$outside 0 $async_inputs
set_max_delay 50 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
