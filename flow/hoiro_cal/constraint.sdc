# HOIRO calibration engine constraints

source /opt/signoff/sdc.tcl

# Reference clock, 16 MHz
set clk_period 62.5
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets against the registers' mean clock arrival
set inputs [get_ports {rst start}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# osc is asynchronous to clk and reaches only the first synchroniser stage, so no
# path from it is timed against clk. A bound that ignores clock latency keeps its
# wire short, and its hold check is dropped. The input delay only names the clock
# that the bound is counted in.
set_input_delay 0.0 -clock clk [get_ports osc]
set_max_delay -ignore_clock_latency 5.0 -from [get_ports osc]
set_false_path -hold -from [get_ports osc]
