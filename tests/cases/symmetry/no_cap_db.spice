* ==============================================================================
* no_cap_db.spice   Drain DB without a capacitor
* ==============================================================================
.subckt pair_case DA DB GA GB S B
X1 S GA DA B sg13_hv_nmos w=2u l=1u ng=1 m=1
X2 S GB DB B sg13_hv_nmos w=2u l=1u ng=1 m=1
C1 DA S 1.15f
C3 GA B 1.45f
C4 GB B 1.18f
.ends pair_case
