* ==============================================================================
* mirror_hvn_w1_l1_f2x4_cc.spice   Test 1:2 NMOS mirror
* ==============================================================================
.subckt mirror_hvn_w1_l1_f2x4_cc DIN DOUT S B
XA DIN DIN S B sg13_hv_nmos w=2u l=1u ng=2 m=1
XB DOUT DIN S B sg13_hv_nmos w=4u l=1u ng=4 m=1
XD1 S B S B sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends mirror_hvn_w1_l1_f2x4_cc
