* npn13G2 card of the model reader tests
* ==============================================================================
* scaled.lib   Card whose NF is a parameter of the section
* ==============================================================================

.subckt npn13G2 c b e bn
.param Nx=1
Qnpn13G2 c b e bn npn13G2_NX_vbic
.model npn13G2_NX_vbic npn
+ level = 9
+ is = '4.81E-17*(Nx*0.25)'
+ nf = 'vbic_nf*1.0'
+ ver = 5.3
+ tnf = 0.00015
+ tnom = 27
.ends npn13G2
