# ----------------------------------------------------------------------------
# post_cts.tcl   timing repair on the built clock tree
# ----------------------------------------------------------------------------

# The flow's own variable for the constraints is unset at this stage, so the
# path comes from SEQUENCER_SDC.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
