# After the clock tree (POST_CTS_TCL; the stock repair after the tree is skipped by SKIP_CTS_REPAIR_TIMING):
# the SDC again with the tree built, so that its port delays count from the tree's mean clock arrival, then the
# stock timing repair at both corners and a legal placement of what it added.
set ::clock_tree_built 1
source $::env(STABAUD_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
