* npn13G2 pair capacitors of the symmetry bench tests
* ==============================================================================
* order_ab.spice   A side larger on every net
* ==============================================================================

.subckt npn_case CA CB BA BB E
XQA CA BA E E npn13G2 Nx=1
XQB1 CB BB E E npn13G2 Nx=1
C1 CA E 1.20f
C2 CB E 1.00f
C3 BA E 1.50f
C4 BB E 1.20f
C5 CA BA 0.05f
C6 CB BB 0.02f
.ends npn_case
