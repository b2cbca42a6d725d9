source /opt/signoff/sdc.tcl

create_clock -name clk -period 200 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set inputs [get_ports {rst_n test_req}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n test_req}]
# one line driver's first stage (four gates of 0.42/0.15 um) and its wire along the column
set_load 0.01 [all_outputs]

# port budgets from the mean clock arrival at the registers
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 20 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 20 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# rst_n clears the reset synchroniser at once and is released through it
set_false_path -from [get_ports rst_n]
# test_req enters a two-stage synchroniser: its hold check goes, and its way in keeps a bound of
# 10 ns beyond the input budget
set_max_delay 30 -from [get_ports test_req] -ignore_clock_latency
set_false_path -hold -from [get_ports test_req]
