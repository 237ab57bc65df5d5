# ==============================================================================
# cells_mirrors.tcl   Mirror cells of the pelgrom and offset_check tests
# ==============================================================================

tagcells::cell mirror mirror_hvn_w2_l0p5_f1x2_id {device sg13_hv_nmos W 2 L 0.5 fingers {1 2} multiplier 1 pattern interdigitated  dummies 1 ring ptap}
tagcells::cell ring   ring_ptap_4x4              {device sg13_lv_nmos ring ptap W 4 L 4}
tagcells::cell mirror mirror_lvn_w1_l1_f2x2_cc   {device sg13_lv_nmos W 1 L 1   fingers {2 2} multiplier 1 pattern common_centroid dummies 1 ring ptap}
