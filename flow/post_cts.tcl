# after the clock tree: the SDC on propagated clocks, then timing repair at both corners
set ::clock_tree_built 1
source $::env(RISTRIM_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
