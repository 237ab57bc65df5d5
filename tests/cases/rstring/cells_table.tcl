# ==============================================================================
# cells_table.tcl   One string for the hand value table
# ==============================================================================

tagcells::cell res_string res_5k_w2_f4 {device rppd W 2 L 9.375 fingers 4 multiplier 1 dummies 1}
