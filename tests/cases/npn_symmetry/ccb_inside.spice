* npn13G2 pair capacitors of the symmetry bench tests
* ==============================================================================
* ccb_inside.spice   Own collector-to-base couplings 0.019 fF apart
* ==============================================================================

.subckt npn_case CA CB BA BB E
XQA CA BA E E npn13G2 Nx=1
XQB1 CB BB E E npn13G2 Nx=1
C1 CA E 10.0f
C2 CB E 10.019f
C3 BA E 10.0f
C4 BB E 10.019f
C5 CA BA 0.009f
C6 CB BB 0.028f
.ends npn_case
