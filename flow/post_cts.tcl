# Timing repair after the clock tree

# Read the constraints again with the tree built, so that the clock is propagated
set ::clock_tree_built 1
source $::env(LANE_SDC_FILE)

repair_timing_helper

# Legalise the cells that repair moved or added
detailed_placement
check_placement -verbose
