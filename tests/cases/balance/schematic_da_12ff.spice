* pair_hvn_w2_l1_f4_cc
* written by the tagcells library from its parameter dict
* pair {device sg13_hv_nmos W 2.0 L 1.0 fingers 4 multiplier 1 pattern common_centroid dummies 1 ring ptap}
.subckt pair_hvn_w2_l1_f4_cc DA DB GA GB S B
XA DA GA S B sg13_hv_nmos w=8u l=1u ng=4 m=1
XB DB GB S B sg13_hv_nmos w=8u l=1u ng=4 m=1
XD1 S B S B sg13_hv_nmos w=4u l=1u ng=2 m=1
CEXTRA DA B 12f
.ends pair_hvn_w2_l1_f4_cc
