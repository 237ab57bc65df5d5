* npn_1x8_nx1_cc with A and B swapped
* ==============================================================================
* swapped.spice   Pair whose eight devices sit on side A
* ==============================================================================

.subckt npn_1x8_nx1_cc CA CB BA BB E
XQB1 CA BA E E npn13G2 Nx=1
XQB2 CA BA E E npn13G2 Nx=1
XQB3 CA BA E E npn13G2 Nx=1
XQB4 CA BA E E npn13G2 Nx=1
XQB5 CA BA E E npn13G2 Nx=1
XQB6 CA BA E E npn13G2 Nx=1
XQB7 CA BA E E npn13G2 Nx=1
XQB8 CA BA E E npn13G2 Nx=1
XQA CB BB E E npn13G2 Nx=1
XQD1 E E E E npn13G2 Nx=1
XQD2 E E E E npn13G2 Nx=1
.ends npn_1x8_nx1_cc
