* ==============================================================================
* ccross_past.spice   Cross difference 0.021 fF, just past the limit
* ==============================================================================
.subckt pair_case DA DB GA GB S B
X1 S GA DA B sg13_hv_nmos w=2u l=1u ng=1 m=1
X2 S GB DB B sg13_hv_nmos w=2u l=1u ng=1 m=1
C1 DA S 1.021f
C2 DB S 1f
C3 GA 0 1f
C4 GB 0 1.021f
C5 DB GA 0.121f
C6 DA GB 0.1f
.ends pair_case
