# ----------------------------------------------------------------------------
# constraint.sdc   sequencer clock, ports and derates
# ----------------------------------------------------------------------------

current_design sequencer

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
set period 20.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# The flow reads this file again once the tree is built, and the clock is
# then propagated so that timing repair sees the tree's latency.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# The controls come from registers on the same clock, and the outputs drive
# the level shifters' input gates.
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.020 $outputs

set_input_delay  -clock clk -max [expr {0.20 * $period}] $inputs
set_input_delay  -clock clk -min 0.50                    $inputs
set_output_delay -clock clk -max [expr {0.20 * $period}] $outputs
set_output_delay -clock clk -min 0.00                    $outputs

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
