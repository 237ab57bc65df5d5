# ==============================================================================
# twice.tcl   One cell name for a pair and a ring
# ==============================================================================

tagcells::cell pair twice_a {device sg13_hv_nmos W 2 L 1 fingers 4 multiplier 1 pattern common_centroid dummies 1 ring ptap}
tagcells::cell ring twice_a {device sg13_hv_nmos ring ptap W 10 L 6}
