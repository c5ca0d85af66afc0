# =============================================================================
# fill.tcl   Filler cells ahead of detailed routing
# =============================================================================

# Fillers go in before the router so that it sees their rails. Decap cells
# are left out of FILL_CELLS.
filler_placement $::env(FILL_CELLS)
check_placement
