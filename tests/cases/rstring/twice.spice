* res_5k_w2_f4 with its second segment counted twice
* ==============================================================================
* twice.spice   String of five segments between A and B
* ==============================================================================

.subckt res_5k_w2_f4 A B T1 T2 T3
XR1 A T1 0 rppd w=2u l=9.375u b=0 m=1
XR2 T1 X 0 rppd w=2u l=9.375u b=0 m=1
XR3 X T2 0 rppd w=2u l=9.375u b=0 m=1
XR4 T2 T3 0 rppd w=2u l=9.375u b=0 m=1
XR5 T3 B 0 rppd w=2u l=9.375u b=0 m=1
XRD1 A A 0 rppd w=2u l=9.375u b=0 m=1
XRD2 B B 0 rppd w=2u l=9.375u b=0 m=1
.ends res_5k_w2_f4
