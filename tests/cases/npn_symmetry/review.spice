* npn13G2 pair capacitors of the symmetry bench tests
* ==============================================================================
* review.spice   Figures of the review's npn_1x1_nx1_id
* ==============================================================================

.subckt npn_case CA CB BA BB E
XQA CA BA E E npn13G2 Nx=1
XQB1 CB BB E E npn13G2 Nx=1
C1 CA BA 0.290f
C2 CB BB 0.017f
C3 CA E 1.023f
C4 CB E 1.429f
C5 BA E 1.042f
C6 BB E 1.398f
C7 CA CB 3.418f
C8 BA BB 3.416f
C9 CA BB 0.002f
C10 CB BA 0.003f
.ends npn_case
