# Fill before detailed routing, so that the router's final DRC report also covers the fill cells.
filler_placement $::env(FILL_CELLS)
check_placement
