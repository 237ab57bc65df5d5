# ==============================================================================
# cells.tcl   Stack cells of the on-resistance tests
# ==============================================================================

tagcells::cell stack stack_hvn_w2_l0p45_s2    {device sg13_hv_nmos W 2   L 0.45 series 2 fingers 1  multiplier 1 dummies 1 ring ptap}
tagcells::cell stack stack_hvn_w2_l0p45_s1    {device sg13_hv_nmos W 2   L 0.45 series 1 fingers 1  multiplier 1 dummies 1 ring ptap}
tagcells::cell stack stack_hvp_w0p4_l4_s2     {device sg13_hv_pmos W 0.4 L 4    series 2 fingers 1  multiplier 1 dummies 1 ring ntap}
tagcells::cell stack stack_hvn_w2_l0p45_f16   {device sg13_hv_nmos W 2   L 0.45 series 1 fingers 16 multiplier 1 dummies 1 ring ptap}
tagcells::cell stack stack_lvn_w1_l0p13_f2    {device sg13_lv_nmos W 1   L 0.13 series 1 fingers 2  multiplier 1 dummies 1 ring none}
tagcells::cell stack stack_hvn_w1_l0p45_s4_f2 {device sg13_hv_nmos W 1   L 0.45 series 4 fingers 2  multiplier 1 dummies 1 ring ptap}
tagcells::cell stack stack_hvn_w2_l0p45_s2_m3 {device sg13_hv_nmos W 2   L 0.45 series 2 fingers 1  multiplier 3 dummies 1 ring ptap}
tagcells::cell stack stack_hvn_w2_l0p45_nonet {device sg13_hv_nmos W 2   L 0.45 series 2 fingers 1  multiplier 1 dummies 1 ring ptap}
tagcells::cell pair  pair_hvn_w2_l1_f4_cc     {device sg13_hv_nmos W 2   L 1    fingers 4 multiplier 1 pattern common_centroid dummies 1 ring ptap}
