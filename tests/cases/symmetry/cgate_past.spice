* ==============================================================================
* cgate_past.spice   Gate ratio 1.051, just past the limit
* ==============================================================================
.subckt pair_case DA DB GA GB S B
X1 S GA DA B sg13_hv_nmos w=2u l=1u ng=1 m=1
X2 S GB DB B sg13_hv_nmos w=2u l=1u ng=1 m=1
C1 DA S 0.9f
C2 DB S 0.9f
C3 GA 0 2.002e-15
C4 GB 0 1.9e-15
C5 DB GA 1e-16
C6 DA GB 1e-16
.ends pair_case
