* npn13G2 card of the model reader tests
* ==============================================================================
* no_nf.lib   Card without NF
* ==============================================================================

.subckt npn13G2 c b e bn
.param Nx=1
Qnpn13G2 c b e bn npn13G2_NX_vbic
.model npn13G2_NX_vbic npn
+ level = 9
+ is = '4.81E-17*(Nx*0.25)'
+ nr = 1.01
+ ver = 5.3
+ tnf = 0.00015
+ tnom = 27
.ends npn13G2
