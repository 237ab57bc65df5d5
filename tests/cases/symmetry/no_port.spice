* ==============================================================================
* no_port.spice   Subcircuit without port GB
* ==============================================================================
.subckt pair_case DA DB GA S B
C1 DA S 1.15f
C2 DB S 0.95f
C3 GA B 1.45f
C4 GB B 1.18f
.ends pair_case
