# ==============================================================================
# cells.tcl   A pair, a mirror, an npn pair and a ring
# ==============================================================================

tagcells::cell pair     pair_a   {device sg13_hv_nmos W 2 L 1 fingers 4 multiplier 1 pattern common_centroid dummies 1 ring ptap}
tagcells::cell mirror   mirror_m {device sg13_hv_nmos W 2 L 1 fingers {4 4} multiplier 1 pattern common_centroid dummies 1 ring ptap}
tagcells::cell npn_pair npn_b    {device npn13G2 fingers 1 multiplier 8 pattern common_centroid dummies 1}
tagcells::cell ring     ring_r   {device sg13_hv_nmos ring ptap W 4 L 4}
