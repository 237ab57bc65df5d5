* npn_1x8_nx1_cc of a device the kit does not have
* ==============================================================================
* broken.spice   Pair of an unknown device
* ==============================================================================

.subckt npn_1x8_nx1_cc CA CB BA BB E
XQA CA BA E E npn99 Nx=1
XQB1 CB BB E E npn99 Nx=1
XQB2 CB BB E E npn99 Nx=1
XQB3 CB BB E E npn99 Nx=1
XQB4 CB BB E E npn99 Nx=1
XQB5 CB BB E E npn99 Nx=1
XQB6 CB BB E E npn99 Nx=1
XQB7 CB BB E E npn99 Nx=1
XQB8 CB BB E E npn99 Nx=1
XQD1 E E E E npn99 Nx=1
XQD2 E E E E npn99 Nx=1
.ends npn_1x8_nx1_cc
