# Timing repair after the clock tree

# Read the constraints again, so that the port budgets count from the tree's mean arrival
set ::clock_tree_built 1
source $::env(HOIRO_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
