# Timing repair after the clock tree

# read the port budgets again against the built tree
set ::clock_tree_built 1
source $::env(SAR_SDC)

# repair setup and hold at both corners, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
