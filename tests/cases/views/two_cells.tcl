# ==============================================================================
# two_cells.tcl   A pair and a ring for the build tests
# ==============================================================================

tagcells::cell pair two_pair {device sg13_hv_nmos W 2 L 1 fingers 4 multiplier 1 pattern common_centroid dummies 1 ring ptap}
tagcells::cell ring two_ring {device sg13_hv_nmos ring ptap W 10 L 6}
