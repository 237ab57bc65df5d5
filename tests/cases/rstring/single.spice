* res_wmin_w0p5_f3_m2 with one bar in each segment
* ==============================================================================
* single.spice   String whose segments lack their second bar
* ==============================================================================

.subckt res_wmin_w0p5_f3_m2 A B T1 T2
XR1 A T1 0 rppd w=0.5u l=2u b=0 m=1
XR2 T1 T2 0 rppd w=0.5u l=2u b=0 m=1
XR3 T2 B 0 rppd w=0.5u l=2u b=0 m=1
XRD1 A A 0 rppd w=0.5u l=2u b=0 m=1
XRD2 B B 0 rppd w=0.5u l=2u b=0 m=1
.ends res_wmin_w0p5_f3_m2
