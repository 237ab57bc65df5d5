# ==============================================================================
# cells.tcl   rppd string cells of the resistance tests
# ==============================================================================

tagcells::cell res_string res_5k_w2_f4          {device rppd W 2   L 9.375 fingers 4 multiplier 1 dummies 1}
tagcells::cell res_string res_10k_w2_f8         {device rppd W 2   L 9.375 fingers 8 multiplier 1 dummies 1}
tagcells::cell res_string res_wmin_w0p5_f3_m2   {device rppd W 0.5 L 2     fingers 3 multiplier 2 dummies 1}
tagcells::cell res_string res_w2_f1             {device rppd W 2   L 9.375 fingers 1 multiplier 1 dummies 1}
tagcells::cell res_string res_5k_w2_f4_nonet    {device rppd W 2   L 9.375 fingers 4 multiplier 1 dummies 1}
tagcells::cell res_string res_5k_w2_fx          {device rppd W 2   L 9.375 fingers x multiplier 1 dummies 1}
tagcells::cell npn_pair   npn_1x8_nx1_cc        {device npn13G2 fingers 1 multiplier 8 pattern common_centroid dummies 1}
