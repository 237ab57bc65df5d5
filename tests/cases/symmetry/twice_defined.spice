* ==============================================================================
* twice_defined.spice   The cell's subcircuit defined twice, balanced first
* ==============================================================================
.subckt pair_case DA DB GA GB S B
X1 S GA DA B sg13_hv_nmos w=2u l=1u ng=1 m=1
X2 S GB DB B sg13_hv_nmos w=2u l=1u ng=1 m=1
C1 DA S 1.00f
C2 DB S 1.00f
C3 GA B 1.20f
C4 GB B 1.20f
.ends pair_case

.subckt pair_case DA DB GA GB S B
X1 S GA DA B sg13_hv_nmos w=2u l=1u ng=1 m=1
X2 S GB DB B sg13_hv_nmos w=2u l=1u ng=1 m=1
C1 DA S 1.15f
C2 DB S 0.95f
C3 GA B 1.45f
C4 GB B 1.18f
C5 DB GA 0.05f
C6 DA GB 0.02f
.ends pair_case
