* npn_1x8_nx1_cc with the emitter port missing
* ==============================================================================
* ports.spice   Pair of four ports
* ==============================================================================

.subckt npn_1x8_nx1_cc CA CB BA BB
XQB1 CB BB 0 0 npn13G2 Nx=1
XQB2 CB BB 0 0 npn13G2 Nx=1
XQB3 CB BB 0 0 npn13G2 Nx=1
XQB4 CB BB 0 0 npn13G2 Nx=1
XQB5 CB BB 0 0 npn13G2 Nx=1
XQB6 CB BB 0 0 npn13G2 Nx=1
XQB7 CB BB 0 0 npn13G2 Nx=1
XQB8 CB BB 0 0 npn13G2 Nx=1
XQA CA BA 0 0 npn13G2 Nx=1
.ends npn_1x8_nx1_cc
