* npn13G2 pair capacitors of the symmetry bench tests
* ==============================================================================
* no_cap_cb.spice   No capacitor on CB
* ==============================================================================

.subckt npn_case CA CB BA BB E
XQA CA BA E E npn13G2 Nx=1
XQB1 CB BB E E npn13G2 Nx=1
C1 CA E 1.0f
C3 BA E 1.0f
C4 BB E 1.0f
.ends npn_case
