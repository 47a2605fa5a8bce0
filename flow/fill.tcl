#==================================================================================================
# fill.tcl  filler cells ahead of detailed routing
#==================================================================================================
# Placed here rather than after routing, the fill is covered by the router's own check.
filler_placement $::env(FILL_CELLS)
check_placement
