* ==============================================================================
* zero_gb.spice   Gate GB whose only capacitor is zero
* ==============================================================================
.subckt pair_case DA DB GA GB S B
C1 DA S 1.15f
C2 DB S 0.95f
C3 GA B 1.45f
C4 GB B 0
.ends pair_case
