# ==============================================================================
# cells_table.tcl   Two pairs for the hand value table
# ==============================================================================

tagcells::cell npn_pair npn_1x1_nx1_id {device npn13G2 fingers 1 multiplier 1 pattern interdigitated  dummies 1}
tagcells::cell npn_pair npn_1x8_nx1_cc {device npn13G2 fingers 1 multiplier 8 pattern common_centroid dummies 1}
