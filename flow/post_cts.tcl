# Repair after the clock tree

# read the constraints again, now on the built tree
set ::clock_tree_built 1
source $::env(SINPA_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# repair setup and hold at both corners
repair_timing_helper
detailed_placement
check_placement -verbose
