# After the clock tree: constraints again with the tree marked built, then timing repair at
# both corners and legal placement (the stock step skips it: SKIP_CTS_REPAIR_TIMING = 1)
set ::clock_tree_built 1
source $::env(LETHE_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
