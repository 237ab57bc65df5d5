* npn13G2 pair capacitors of the symmetry bench tests
* ==============================================================================
* no_port.spice   Subcircuit without its E port
* ==============================================================================

.subckt npn_case CA CB BA BB
C1 CA 0 1.0f
C2 CB 0 1.0f
C3 BA 0 1.0f
C4 BB 0 1.0f
.ends npn_case
