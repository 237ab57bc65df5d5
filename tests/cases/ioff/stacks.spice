* Stack subcircuits of the off-current tests
* ==============================================================================
* stacks.spice   Stacked switch subcircuits written for the tests
* ==============================================================================

.subckt stack_hvn_w2_l0p45_s2 D X1 G1 G2 S B
XM1 D G1 X1 B sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XM2 X1 G2 S B sg13_hv_nmos w=2u l=0.45u ng=1 m=1
.ends stack_hvn_w2_l0p45_s2

.subckt stack_hvn_w2_l0p45_ds D X1 G1 G2 S B
XM1 D G1 X1 B sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XM2 X1 G2 S B sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XD1 D B S B sg13_hv_nmos w=2u l=0.45u ng=1 m=1
.ends stack_hvn_w2_l0p45_ds

.subckt stack_hvp_w0p4_l4_s2 D X1 G1 G2 S B
XM1 D G1 X1 B sg13_hv_pmos w=0.4u l=4u ng=1 m=1
XM2 X1 G2 S B sg13_hv_pmos w=0.4u l=4u ng=1 m=1
.ends stack_hvp_w0p4_l4_s2

.subckt stack_hvn_w2_l0p45_f16 D G1 S B
XM1 D G1 S B sg13_hv_nmos w=32u l=0.45u ng=16 m=1
.ends stack_hvn_w2_l0p45_f16

.subckt stack_lvn_w1_l0p13_f2 D G1 S B
XM1 D G1 S B sg13_lv_nmos w=2u l=0.13u ng=2 m=1
.ends stack_lvn_w1_l0p13_f2
