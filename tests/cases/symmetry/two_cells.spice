* ==============================================================================
* two_cells.spice   A second subcircuit ahead of the cell, whose capacitors must not count
* ==============================================================================
.subckt pair_other DA DB GA GB S B
C1 DA S 9f
C2 GB S 9f
C3 DB GA 1f
.ends pair_other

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
