* ==============================================================================
* short_line.spice   Capacitor line with one node
* ==============================================================================
.subckt pair_case DA DB GA GB S B
C1 DA S 1.15f
C2 DB S 0.95f
C3 GA 1.45f
C4 GB B 1.18f
.ends pair_case
