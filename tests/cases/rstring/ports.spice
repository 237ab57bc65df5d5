* res_5k_w2_f4 with its body as a sixth port
* ==============================================================================
* ports.spice   String of six ports
* ==============================================================================

.subckt res_5k_w2_f4 A B T1 T2 T3
+ BODY
XR1 A T1 BODY rppd w=2u l=9.375u b=0 m=1
XR2 T1 T2 BODY rppd w=2u l=9.375u b=0 m=1
XR3 T2 T3 BODY rppd w=2u l=9.375u b=0 m=1
XR4 T3 B BODY rppd w=2u l=9.375u b=0 m=1
XRD1 A A BODY rppd w=2u l=9.375u b=0 m=1
XRD2 B B BODY rppd w=2u l=9.375u b=0 m=1
.ends res_5k_w2_f4
