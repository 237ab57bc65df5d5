# ==============================================================================
# cells_unbenched.tcl   A second pair that has no offset bench
# ==============================================================================

tagcells::cell pair     pair_a   {device sg13_hv_nmos W 2 L 1 fingers 4 multiplier 1 pattern common_centroid dummies 1 ring ptap}
tagcells::cell pair     pair_z   {device sg13_hv_nmos W 1 L 1 fingers 2 multiplier 1 pattern common_centroid dummies 1 ring ptap}
tagcells::cell mirror   mirror_m {device sg13_hv_nmos W 2 L 1 fingers {4 4} multiplier 1 pattern common_centroid dummies 1 ring ptap}
tagcells::cell npn_pair npn_b    {device npn13G2 fingers 1 multiplier 8 pattern common_centroid dummies 1}
