# ==============================================================================
# primitives.tcl   Signed-off parameter sets of the primitive library
# ==============================================================================

# ------------------------------------------------------------------------------
# MOS pairs
# ------------------------------------------------------------------------------

tagcells::cell pair pair_hvn_w2_l1_f4_cc    {device sg13_hv_nmos W 2 L 1    fingers 4 multiplier 1 pattern common_centroid dummies 1 ring ptap}
tagcells::cell pair pair_hvp_w2_l0p4_f2_id  {device sg13_hv_pmos W 2 L 0.4  fingers 2 multiplier 1 pattern interdigitated  dummies 1 ring ntap}
tagcells::cell pair pair_lvn_w1_l0p13_f8_cc {device sg13_lv_nmos W 1 L 0.13 fingers 8 multiplier 1 pattern common_centroid dummies 2 ring ptap}
tagcells::cell pair pair_hvn_w1_l0p45_m2_id {device sg13_hv_nmos W 1 L 0.45 fingers 1 multiplier 2 pattern interdigitated  dummies 1 ring none}
tagcells::cell pair pair_lvn_w0p4_l0p13_f1_id {device sg13_lv_nmos W 0.4 L 0.13 fingers 1  multiplier 1 pattern interdigitated  dummies 1 ring ptap}
tagcells::cell pair pair_hvn_w0p8_l0p5_f5_id  {device sg13_hv_nmos W 0.8 L 0.5  fingers 5  multiplier 1 pattern interdigitated  dummies 2 ring ptap}
tagcells::cell pair pair_hvp_w0p5_l0p4_m2_cc  {device sg13_hv_pmos W 0.5 L 0.4  fingers 2  multiplier 2 pattern common_centroid dummies 2 ring none}
tagcells::cell pair pair_hvp_w4_l2_f12_cc     {device sg13_hv_pmos W 4   L 2    fingers 12 multiplier 1 pattern common_centroid dummies 1 ring ntap}

# ------------------------------------------------------------------------------
# Guard rings
# ------------------------------------------------------------------------------

tagcells::cell ring ring_hvptap_10x6        {device sg13_hv_nmos ring ptap W 10 L 6}
tagcells::cell ring ring_ptap_4x4           {device sg13_lv_nmos ring ptap W 4  L 4}
tagcells::cell ring ring_hvntap_8x5         {device sg13_hv_pmos ring ntap W 8  L 5}

# ------------------------------------------------------------------------------
# Current mirrors
# ------------------------------------------------------------------------------

tagcells::cell mirror mirror_hvn_w2_l1_f4x4_cc    {device sg13_hv_nmos W 2 L 1    fingers {4 4} multiplier 1 pattern common_centroid dummies 1 ring ptap}
tagcells::cell mirror mirror_hvp_w1_l1_f2x8_cc    {device sg13_hv_pmos W 1 L 1    fingers {2 8} multiplier 1 pattern common_centroid dummies 1 ring ntap}
tagcells::cell mirror mirror_lvn_w1_l0p13_f2x4_cc {device sg13_lv_nmos W 1 L 0.13 fingers {2 4} multiplier 1 pattern common_centroid dummies 1 ring none}
tagcells::cell mirror mirror_hvn_w1_l0p45_f2x6_id {device sg13_hv_nmos W 1 L 0.45 fingers {2 6} multiplier 1 pattern interdigitated  dummies 1 ring ptap}

# ------------------------------------------------------------------------------
# Stacked switches
# ------------------------------------------------------------------------------

tagcells::cell stack stack_hvn_w2_l0p45_s2    {device sg13_hv_nmos W 2   L 0.45 series 2 fingers 1  multiplier 1 dummies 1 ring ptap}
tagcells::cell stack stack_hvp_w0p4_l4_s2     {device sg13_hv_pmos W 0.4 L 4    series 2 fingers 1  multiplier 1 dummies 1 ring ntap}
tagcells::cell stack stack_hvn_w2_l0p45_f16   {device sg13_hv_nmos W 2   L 0.45 series 1 fingers 16 multiplier 1 dummies 1 ring ptap}
tagcells::cell stack stack_lvn_w1_l0p13_f2    {device sg13_lv_nmos W 1   L 0.13 series 1 fingers 2  multiplier 1 dummies 1 ring none}
tagcells::cell stack stack_hvn_w1_l0p45_s4_f2 {device sg13_hv_nmos W 1   L 0.45 series 4 fingers 2  multiplier 1 dummies 1 ring ptap}

# ------------------------------------------------------------------------------
# npn13G2 pairs
# ------------------------------------------------------------------------------

tagcells::cell npn_pair npn_1x1_nx1_id {device npn13G2 fingers 1 multiplier 1 pattern interdigitated  dummies 1}
tagcells::cell npn_pair npn_1x8_nx1_cc {device npn13G2 fingers 1 multiplier 8 pattern common_centroid dummies 1}
tagcells::cell npn_pair npn_1x1_nx2_id {device npn13G2 fingers 2 multiplier 1 pattern interdigitated  dummies 1}

# ------------------------------------------------------------------------------
# rppd resistor strings
# ------------------------------------------------------------------------------

tagcells::cell res_string res_5k_w2_f4        {device rppd W 2   L 9.38  fingers 4 multiplier 1 dummies 1}
tagcells::cell res_string res_10k_w2_f8       {device rppd W 2   L 9.38  fingers 8 multiplier 1 dummies 1}
tagcells::cell res_string res_wmin_w0p5_f3_m2 {device rppd W 0.5 L 2     fingers 3 multiplier 2 dummies 1}

# ------------------------------------------------------------------------------
# cap_cmim arrays
# ------------------------------------------------------------------------------

tagcells::cell cap_array cap_6p       {device cap_cmim W 25.76 L 25.76 multiplier 6     rows 1 dummies 1}
tagcells::cell cap_array cap_2x2p_cc  {device cap_cmim W 25.76 L 25.76 multiplier {2 2} rows 2 dummies 1}
tagcells::cell cap_array cap_30p_r3   {device cap_cmim W 25.76 L 25.76 multiplier 30    rows 3 dummies 1}

# ------------------------------------------------------------------------------
# Via straps
# ------------------------------------------------------------------------------

tagcells::cell strap strap_m1m2_0p1ma  {layers {Metal1 Metal2}    current 0.1}
tagcells::cell strap strap_m1m3_1ma    {layers {Metal1 Metal3}    current 1}
tagcells::cell strap strap_m1tm1_10ma  {layers {Metal1 TopMetal1} current 10}
