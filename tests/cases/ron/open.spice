* Stack subcircuit with its drain left open
* ==============================================================================
* open.spice   Stacked switch whose drain port reaches no device
* ==============================================================================

.subckt stack_hvn_w2_l0p45_s1 D G1 S B
XM1 DRAIN G1 S B sg13_hv_nmos w=2u l=0.45u ng=1 m=1
.ends stack_hvn_w2_l0p45_s1
