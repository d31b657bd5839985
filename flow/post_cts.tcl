# After the clock tree (POST_CTS_TCL; the stock repair after the tree is skipped by SKIP_CTS_REPAIR_TIMING):
# the SDC again with the tree built, so that its port delays count from the tree's mean clock arrival in the
# steps after this one. No timing repair here (flow/config.mk gives the run that measured it).
set ::clock_tree_built 1
source $::env(STABAUD_SDC)
estimate_parasitics -placement
