# =============================================================================
# make_tracks.tcl   Routing tracks on the standard cells' grid
# =============================================================================

# The platform's own tracks miss the cells' pin grid, which slows the router
# threefold. Metal1 to Metal5 take the cells' 0.48 um by 0.42 um grid.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}

