# the SDC is read again once the tree exists, so that the repair sees propagated clocks
set ::clock_tree_built 1
source $::env(SEQ_SDC)
repair_timing_helper
detailed_placement
