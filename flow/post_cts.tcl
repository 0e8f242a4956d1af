# Timing repair on the built tree

# Read the constraints again so that the port budgets count from the tree
set ::clock_tree_built 1
source $::env(LOGIC_SDC)

# Repair and legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
