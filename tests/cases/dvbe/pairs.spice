* npn13G2 pair subcircuits of the delta-V_BE tests
* ==============================================================================
* pairs.spice   Test npn13G2 pairs in the schematic form
* ==============================================================================

* Written for the tests in the form the library writes from a cell's dict:
* A is one device, B is multiplier devices, the dummies have every
* terminal on E.

.subckt npn_1x1_nx1_id CA CB BA BB E
XQA CA BA E E npn13G2 Nx=1
XQB1 CB BB E E npn13G2 Nx=1
XQD1 E E E E npn13G2 Nx=1
XQD2 E E E E npn13G2 Nx=1
.ends npn_1x1_nx1_id

.subckt npn_1x8_nx1_cc CA CB BA BB E
XQA CA BA E E npn13G2 Nx=1
XQB1 CB BB E E npn13G2 Nx=1
XQB2 CB BB E E npn13G2 Nx=1
XQB3 CB BB E E npn13G2 Nx=1
XQB4 CB BB E E npn13G2 Nx=1
XQB5 CB BB E E npn13G2 Nx=1
XQB6 CB BB E E npn13G2 Nx=1
XQB7 CB BB E E npn13G2 Nx=1
XQB8 CB BB E E npn13G2 Nx=1
XQD1 E E E E npn13G2 Nx=1
XQD2 E E E E npn13G2 Nx=1
.ends npn_1x8_nx1_cc

.subckt npn_1x1_nx2_id CA CB BA BB E
XQA CA BA E E npn13G2 Nx=2
XQB1 CB BB E E npn13G2 Nx=2
XQD1 E E E E npn13G2 Nx=2
XQD2 E E E E npn13G2 Nx=2
.ends npn_1x1_nx2_id

* B side without a device
.subckt npn_1x1_nx1_open CA CB BA BB E
XQA CA BA E E npn13G2 Nx=1
.ends npn_1x1_nx1_open
