* npn13G2 pair capacitors of the symmetry bench tests
* ==============================================================================
* cbase_inside.spice   Base ratio 1.049
* ==============================================================================

.subckt npn_case CA CB BA BB E
XQA CA BA E E npn13G2 Nx=1
XQB1 CB BB E E npn13G2 Nx=1
C1 CA E 1.0f
C2 CB E 1.0f
C3 BA E 1.049f
C4 BB E 1.0f
.ends npn_case
