# REPAIR AFTER THE TREE
set ::clock_tree_built 1
source $::env(GUSEDGE_SDC)
repair_timing_helper
detailed_placement
