* npn_1x8_nx1_cc with one B device missing
* ==============================================================================
* seven.spice   Pair of ratio 7 under the name of the ratio 8
* ==============================================================================

* ln 7 / ln 8 = 0.9358, so delta-V_BE reads 6.4 % below NF(T) V_T ln 8.

.subckt npn_1x8_nx1_cc CA CB BA BB E
XQA CA BA E E npn13G2 Nx=1
XQB1 CB BB E E npn13G2 Nx=1
XQB2 CB BB E E npn13G2 Nx=1
XQB3 CB BB E E npn13G2 Nx=1
XQB4 CB BB E E npn13G2 Nx=1
XQB5 CB BB E E npn13G2 Nx=1
XQB6 CB BB E E npn13G2 Nx=1
XQB7 CB BB E E npn13G2 Nx=1
XQD1 E E E E npn13G2 Nx=1
XQD2 E E E E npn13G2 Nx=1
.ends npn_1x8_nx1_cc
