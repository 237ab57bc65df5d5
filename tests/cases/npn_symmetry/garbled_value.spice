* npn13G2 pair capacitors of the symmetry bench tests
* ==============================================================================
* garbled_value.spice   Capacitor value that is no number
* ==============================================================================

.subckt npn_case CA CB BA BB E
XQA CA BA E E npn13G2 Nx=1
XQB1 CB BB E E npn13G2 Nx=1
C1 CA E 1.0f
C2 CB E 1.0.2f
C3 BA E 1.0f
C4 BB E 1.0f
.ends npn_case
