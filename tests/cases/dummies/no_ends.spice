* ==============================================================================
* no_ends.spice   Stack subcircuit without its .ends line
* ==============================================================================
.subckt stack_case D X1 G1 G2 S B
XM1 D G1 X1 B sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XM2 X1 G2 S B sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XD1 S B S B sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XD2 D B D B sg13_hv_nmos w=2u l=0.45u ng=1 m=1
