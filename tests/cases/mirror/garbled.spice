* ==============================================================================
* garbled.spice   Mirror subcircuit with a device ngspice cannot resolve
* ==============================================================================
.subckt mirror_hvn_w1_l1_f2x4_cc DIN DOUT S B
XA DIN DIN S B nokit_nmos w=2u l=1u ng=2 m=1
XB DOUT DIN S B nokit_nmos w=4u l=1u ng=4 m=1
.ends mirror_hvn_w1_l1_f2x4_cc
