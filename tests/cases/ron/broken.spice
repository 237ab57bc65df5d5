* Stack subcircuit of a device that no kit has
* ==============================================================================
* broken.spice   Stacked switch of an unknown device
* ==============================================================================

.subckt stack_hvn_w2_l0p45_s1 D G1 S B
XM1 D G1 S B nokit_nmos w=2u l=0.45u ng=1 m=1
.ends stack_hvn_w2_l0p45_s1
