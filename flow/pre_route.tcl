# ----------------------------------------------------------------------------
# pre_route.tcl: fill cells ahead of detailed routing
# ----------------------------------------------------------------------------

# The fill goes in before the router so that its DRC markers cover it
filler_placement $::env(FILL_CELLS)
check_placement
