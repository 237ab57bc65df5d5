* ==============================================================================
* pair_lvn_w0p4_l0p13_f3_m3_id.spice   Expected subcircuit of an odd pair
* ==============================================================================
.subckt pair_lvn_w0p4_l0p13_f3_m3_id DA DB GA GB S B
XA DA GA S B sg13_lv_nmos w=1.2u l=0.13u ng=3 m=3
XB DB GB S B sg13_lv_nmos w=1.2u l=0.13u ng=3 m=3
XD1 DA B DA B sg13_lv_nmos w=0.8u l=0.13u ng=2 m=1
XD2 DB B DB B sg13_lv_nmos w=0.8u l=0.13u ng=2 m=1
.ends pair_lvn_w0p4_l0p13_f3_m3_id
