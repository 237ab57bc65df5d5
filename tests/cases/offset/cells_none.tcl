# ==============================================================================
# cells_none.tcl   Cell list without a pair
# ==============================================================================

tagcells::cell ring ring_ptap_4x4 {device sg13_lv_nmos ring ptap W 4 L 4}
