* npn_1x8_nx1_cc with 64 times the area on B
* ==============================================================================
* doubled.spice   Pair whose B devices are Nx=8 each
* ==============================================================================

* Area ratio 64 doubles the delta-V_BE of the ratio 8.

.subckt npn_1x8_nx1_cc CA CB BA BB E
XQA CA BA E E npn13G2 Nx=1
XQB1 CB BB E E npn13G2 Nx=8
XQB2 CB BB E E npn13G2 Nx=8
XQB3 CB BB E E npn13G2 Nx=8
XQB4 CB BB E E npn13G2 Nx=8
XQB5 CB BB E E npn13G2 Nx=8
XQB6 CB BB E E npn13G2 Nx=8
XQB7 CB BB E E npn13G2 Nx=8
XQB8 CB BB E E npn13G2 Nx=8
XQD1 E E E E npn13G2 Nx=1
XQD2 E E E E npn13G2 Nx=1
.ends npn_1x8_nx1_cc
