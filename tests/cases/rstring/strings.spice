* rppd string subcircuits of the resistance tests
* ==============================================================================
* strings.spice   Test rppd strings in the schematic form
* ==============================================================================

* Written for the tests in the form the library writes from a cell's dict:
* segment k runs from A through the taps to B, and one dummy is shorted
* on each end. The body is on ground, which the library has not settled.

.subckt res_5k_w2_f4 A B T1 T2 T3
XR1 A T1 0 rppd w=2u l=9.375u b=0 m=1
XR2 T1 T2 0 rppd w=2u l=9.375u b=0 m=1
XR3 T2 T3 0 rppd w=2u l=9.375u b=0 m=1
XR4 T3 B 0 rppd w=2u l=9.375u b=0 m=1
XRD1 A A 0 rppd w=2u l=9.375u b=0 m=1
XRD2 B B 0 rppd w=2u l=9.375u b=0 m=1
.ends res_5k_w2_f4

.subckt res_10k_w2_f8 A B T1 T2 T3 T4 T5 T6 T7
XR1 A T1 0 rppd w=2u l=9.375u b=0 m=1
XR2 T1 T2 0 rppd w=2u l=9.375u b=0 m=1
XR3 T2 T3 0 rppd w=2u l=9.375u b=0 m=1
XR4 T3 T4 0 rppd w=2u l=9.375u b=0 m=1
XR5 T4 T5 0 rppd w=2u l=9.375u b=0 m=1
XR6 T5 T6 0 rppd w=2u l=9.375u b=0 m=1
XR7 T6 T7 0 rppd w=2u l=9.375u b=0 m=1
XR8 T7 B 0 rppd w=2u l=9.375u b=0 m=1
XRD1 A A 0 rppd w=2u l=9.375u b=0 m=1
XRD2 B B 0 rppd w=2u l=9.375u b=0 m=1
.ends res_10k_w2_f8

.subckt res_wmin_w0p5_f3_m2 A B T1 T2
XR1 A T1 0 rppd w=0.5u l=2u b=0 m=2
XR2 T1 T2 0 rppd w=0.5u l=2u b=0 m=2
XR3 T2 B 0 rppd w=0.5u l=2u b=0 m=2
XRD1 A A 0 rppd w=0.5u l=2u b=0 m=2
XRD2 B B 0 rppd w=0.5u l=2u b=0 m=2
.ends res_wmin_w0p5_f3_m2

.subckt res_w2_f1    A B
XR1 A B 0 rppd w=2u l=9.375u b=0 m=1
XRD1 A A 0 rppd w=2u l=9.375u b=0 m=1
XRD2 B B 0 rppd w=2u l=9.375u b=0 m=1
.ends res_w2_f1
