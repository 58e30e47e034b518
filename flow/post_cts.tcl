# Timing repair after the tree

# Read the constraints again so that port delays follow the built tree
set ::clock_tree_built 1
read_sdc $::env(PLL_CTRL_SDC)

# Repair setup and hold, then legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
