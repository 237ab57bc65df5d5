# ==============================================================================
# bounds.tcl   cap_cmim arrays at the lower bound of the unit side
# ==============================================================================

tagcells::cell cap_array cap_w2p68_one {device cap_cmim W 2.68 L 30   multiplier 3     rows 1 dummies 1}
tagcells::cell cap_array cap_l2p68_one {device cap_cmim W 30   L 2.68 multiplier 3     rows 1 dummies 1}
tagcells::cell cap_array cap_side_r2   {device cap_cmim W 2.68 L 2.68 multiplier 4     rows 2 dummies 2}
tagcells::cell cap_array cap_w4p12_cc  {device cap_cmim W 4.12 L 30   multiplier {2 2} rows 2 dummies 1}
tagcells::cell cap_array cap_l2p68_cc  {device cap_cmim W 30   L 2.68 multiplier {4 2} rows 2 dummies 1}
tagcells::cell cap_array cap_side_4x4  {device cap_cmim W 4.12 L 2.68 multiplier {4 4} rows 2 dummies 2}
tagcells::cell cap_array cap_side_2x6  {device cap_cmim W 4.12 L 2.68 multiplier {2 6} rows 2 dummies 1}
