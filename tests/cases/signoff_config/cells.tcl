# ==============================================================================
# cells.tcl   Two pairs and a ring for the configuration tests
# ==============================================================================

tagcells::cell pair pair_a {device sg13_hv_nmos W 2 L 1 fingers 4 multiplier 1 pattern common_centroid dummies 1 ring ptap}
tagcells::cell ring ring_b {device sg13_hv_nmos ring ptap W 4 L 4}
tagcells::cell pair pair_c {device sg13_hv_pmos W 1 L 0.4 fingers 2 multiplier 1 pattern interdigitated dummies 1 ring ntap}
