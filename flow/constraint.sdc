# CLOCK
create_clock -name clock -period 50 [get_ports clock]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DRIVE AND LOAD
# Every line to or from the column passes through a kit cell at transistor level.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT BUDGETS
# Budgets count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clock]

# The comparators change at any point of a clock, so no external delay is true of them. 10 ns
# bounds the wire from each comparator to the one flop that samples it and keeps its hold
# check, where a false path would leave that wire free. The reset release and the other data
# inputs come from logic on the same clock and share the budget.
set inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max 10 $inputs
set_input_delay {*}$outside -min 0 $inputs

# Outputs drive the column and ladder switches and the readout. A switch that opens on a falling
# edge must settle within 5 ns of it, well inside the half clock of break before make, so
# 20 ns are kept before each rising edge.
set_output_delay {*}$outside -max 20 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
