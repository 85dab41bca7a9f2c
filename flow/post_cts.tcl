# repair against the built tree, with the SDC read again because SDC_FILE is unset by now
set ::clock_tree_built 1
source $::env(LDD_SEQ_SDC)
repair_timing_helper
detailed_placement
