* res_5k_w2_f4 of a device the kit does not have
* ==============================================================================
* broken.spice   String of an unknown device
* ==============================================================================

.subckt res_5k_w2_f4 A B T1 T2 T3
XR1 A T1 0 rppx w=2u l=9.375u b=0 m=1
XR2 T1 T2 0 rppx w=2u l=9.375u b=0 m=1
XR3 T2 T3 0 rppx w=2u l=9.375u b=0 m=1
XR4 T3 B 0 rppx w=2u l=9.375u b=0 m=1
XRD1 A A 0 rppx w=2u l=9.375u b=0 m=1
XRD2 B B 0 rppx w=2u l=9.375u b=0 m=1
.ends res_5k_w2_f4
