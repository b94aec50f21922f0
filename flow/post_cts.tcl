# Timing repair after the clock tree

# Read the constraints again so that the port delays count from the built tree
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
