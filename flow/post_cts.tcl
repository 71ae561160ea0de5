# Timing repair after the clock tree, with port delays taken again from the built tree
set ::clock_tree_built 1
source $::env(EPIDOT_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
