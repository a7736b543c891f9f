# Fill cells ahead of detailed routing

# Place the fill cells now, so that the router's final report covers them.
filler_placement $::env(FILL_CELLS)
check_placement
