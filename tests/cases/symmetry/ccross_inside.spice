* ==============================================================================
* ccross_inside.spice   Cross difference 0.019 fF, just inside the limit
* ==============================================================================
.subckt pair_case DA DB GA GB S B
X1 S GA DA B sg13_hv_nmos w=2u l=1u ng=1 m=1
X2 S GB DB B sg13_hv_nmos w=2u l=1u ng=1 m=1
C1 DA S 1f
C2 DB S 1.019f
C3 GA 0 1.019f
C4 GB 0 1f
C5 DB GA 0.1f
C6 DA GB 0.119f
.ends pair_case
