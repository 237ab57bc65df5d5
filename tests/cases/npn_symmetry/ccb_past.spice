* npn13G2 pair capacitors of the symmetry bench tests
* ==============================================================================
* ccb_past.spice   Own collector-to-base couplings 0.021 fF apart
* ==============================================================================

.subckt npn_case CA CB BA BB E
XQA CA BA E E npn13G2 Nx=1
XQB1 CB BB E E npn13G2 Nx=1
C1 CA E 10.0f
C2 CB E 10.021f
C3 BA E 10.0f
C4 BB E 10.021f
C5 CA BA 0.030f
C6 CB BB 0.009f
.ends npn_case
