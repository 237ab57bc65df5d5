* npn13G2 card of the model reader tests
* ==============================================================================
* plain.lib   Card with NF 1.02, TNF 2e-4 and TNOM 25
* ==============================================================================

.subckt npn13G2 c b e bn
.param Nx=1
Qnpn13G2 c b e bn npn13G2_NX_vbic
.model npn13G2_NX_vbic npn
+ level = 9
+ is = '4.81E-17*(Nx*0.25)'
+ nf = 1.02
+ ver = 5.3
+ tnf = 2.0e-4
+ tnom = 25
.ends npn13G2
