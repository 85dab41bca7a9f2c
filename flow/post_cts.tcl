# the stock flow repairs timing before the tree's latencies reach the SDC
set ::clock_tree_built 1
source $::env(LDD_SEQ_SDC)
repair_timing_helper
detailed_placement
