# ==============================================================================
# cells.tcl   Mirror cells of the mirror bench tests
# ==============================================================================

tagcells::cell mirror mirror_hvn_w1_l1_f2x4_cc {device sg13_hv_nmos W 1 L 1 fingers {2 4} multiplier 1 pattern common_centroid dummies 1 ring ptap}
tagcells::cell mirror mirror_hvp_w1_l1_f2x4_cc {device sg13_hv_pmos W 1 L 1 fingers {2 4} multiplier 1 pattern common_centroid dummies 1 ring ntap}
tagcells::cell pair   pair_hvn_w2_l1_f4_cc     {device sg13_hv_nmos W 2 L 1 fingers 4 multiplier 1 pattern common_centroid dummies 1 ring ptap}
