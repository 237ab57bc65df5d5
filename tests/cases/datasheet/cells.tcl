# ==============================================================================
# cells.tcl   Cell list of the datasheet generator's test run
# ==============================================================================

tagcells::cell pair  pair_a  {device sg13_hv_nmos W 2 L 1 fingers 4 multiplier 1 pattern common_centroid dummies 1 ring ptap}
tagcells::cell stack stack_b {device sg13_hv_nmos W 2 L 0.45 series 2 fingers 1 multiplier 1 dummies 1 ring ptap}
tagcells::cell strap strap_c {layers {Metal1 Metal3} current 1}
tagcells::cell strap strap_d {layers {Metal1 Metal3} current 1}
tagcells::cell strap strap_e {layers {Metal1 Metal3} current 1}
