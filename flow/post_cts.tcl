# ----------------------------------------------------------------------------
# post_cts.tcl: timing repair against the built clock tree
# ----------------------------------------------------------------------------

# The SDC is read again so that its port delays count from the tree's mean
# clock arrival at the registers.
set ::clock_tree_built 1
source $::env(SHUTCAL_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
