# Repair on the built tree

# Read the constraints again
set ::clock_tree_built 1
source $::env(CTRL_SDC)
estimate_parasitics -placement

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
