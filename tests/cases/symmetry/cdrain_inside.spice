* ==============================================================================
* cdrain_inside.spice   Drain ratio 1.049, just inside the limit
* ==============================================================================
.subckt pair_case DA DB GA GB S B
X1 S GA DA B sg13_hv_nmos w=2u l=1u ng=1 m=1
X2 S GB DB B sg13_hv_nmos w=2u l=1u ng=1 m=1
C1 DA S 9e-16
C2 DB S 0.949f
C3 GA 0 1.9f
C4 GB 0 1.9f
C5 DB GA 0.1f
C6 DA GB 0.1f
.ends pair_case
