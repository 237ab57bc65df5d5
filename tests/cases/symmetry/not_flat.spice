* ==============================================================================
* not_flat.spice   Capacitors inside an instanced subcircuit
* ==============================================================================
.subckt wire A B
C1 A B 1f
.ends wire

.subckt pair_case DA DB GA GB S B
C1 DA S 1.15f
C2 DB S 0.95f
C3 GA B 1.45f
C4 GB B 1.18f
X1 DA GB wire
.ends pair_case
