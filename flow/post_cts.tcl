# Timing repair after the clock tree

# read the constraints again with the tree's latency
set ::clock_tree_built 1
source $::env(LOGIC_SDC)

repair_timing_helper
detailed_placement
