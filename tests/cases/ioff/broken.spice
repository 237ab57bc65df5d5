* Stack subcircuit that ngspice refuses
* ==============================================================================
* broken.spice   Two-high stack calling a subcircuit that does not exist
* ==============================================================================

.subckt stack_hvn_w2_l0p45_s2 D X1 G1 G2 S B
XM1 D G1 X1 B nokit_nmos w=2u l=0.45u ng=1 m=1
XM2 X1 G2 S B sg13_hv_nmos w=2u l=0.45u ng=1 m=1
.ends stack_hvn_w2_l0p45_s2
