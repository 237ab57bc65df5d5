# ==============================================================================
# cells.tcl   npn13G2 pair cells of the delta-V_BE tests
# ==============================================================================

tagcells::cell npn_pair npn_1x1_nx1_id    {device npn13G2 fingers 1 multiplier 1 pattern interdigitated  dummies 1}
tagcells::cell npn_pair npn_1x8_nx1_cc    {device npn13G2 fingers 1 multiplier 8 pattern common_centroid dummies 1}
tagcells::cell npn_pair npn_1x1_nx2_id    {device npn13G2 fingers 2 multiplier 1 pattern interdigitated  dummies 1}
tagcells::cell npn_pair npn_1x8_nx1_nonet {device npn13G2 fingers 1 multiplier 8 pattern common_centroid dummies 1}
tagcells::cell npn_pair npn_1x0_nx1_id    {device npn13G2 fingers 1 multiplier 0 pattern interdigitated  dummies 1}
tagcells::cell res_string res_5k_w2_f4    {device rppd W 2 L 9.375 fingers 4 multiplier 1 dummies 1}
tagcells::cell npn_pair npn_1x1_nx1_open  {device npn13G2 fingers 1 multiplier 1 pattern interdigitated  dummies 1}
