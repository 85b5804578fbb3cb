# Corner bank and mode control, fillers

# Fill the rows before detailed routing, so that the router works around the fillers' shapes.
# The flow's own fill step after routing then finds no gap left.
filler_placement $::env(FILL_CELLS)
check_placement
