# ==============================================================================
# twice.tcl   One cell name listed twice
# ==============================================================================

tagcells::cell ring ring_b {device sg13_hv_nmos ring ptap W 4 L 4}
tagcells::cell ring ring_b {device sg13_hv_nmos ring ptap W 5 L 5}
