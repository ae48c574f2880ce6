# Fill before detailed routing

# fill the rows so that the router sees the final cells
filler_placement $::env(FILL_CELLS)
check_placement
