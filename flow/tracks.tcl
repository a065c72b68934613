# ----------------------------------------------------------------------------
# tracks.tcl   routing tracks on the standard-cell grid
# ----------------------------------------------------------------------------
# The platform's own pitches miss the cells' pin grid (0.48 um across,
# 0.42 um up the 3.78 um rows), which slows the router, so every routing
# layer gets the cell grid instead.

foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}

foreach {layer offset pitch} {TopMetal1 1.46 2.28  TopMetal2 2.0 4.0} {
    make_tracks $layer -x_offset $offset -x_pitch $pitch \
        -y_offset $offset -y_pitch $pitch
}
