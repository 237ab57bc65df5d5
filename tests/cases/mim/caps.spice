* ==============================================================================
* caps.spice   Test cap_cmim arrays in the schematic form
* ==============================================================================

* Written for the tests in the form the library writes from a cell's dict:
* the top plates come first and the dummies are shorted on BOT. The
* two-device arrays carry wiring capacitors as an extraction would, small
* enough to leave the capacitance within 0.03 % of the hand value. In
* cap_2x2p_cc TOPB has more wiring to BOT, in cap_4x2p_cc TOPA, whose
* wiring is split over two pieces as "rc" parasitics write it.

.subckt cap_6p TOP BOT
XC TOP BOT cap_cmim w=25.76u l=25.76u m=6
XD BOT BOT cap_cmim w=25.76u l=25.76u m=2
.ends cap_6p

.subckt cap_2x2p_cc TOPA TOPB BOT
XCA TOPA BOT cap_cmim w=25.76u l=25.76u m=2
XCB TOPB BOT cap_cmim w=25.76u l=25.76u m=2
XD BOT BOT cap_cmim w=25.76u l=25.76u m=12
Cw0 BOT TOPA 0.50f
Cw1 BOT TOPB 0.52f
Cw2 TOPA TOPB 12.15f
.ends cap_2x2p_cc

.subckt cap_4x2p_cc TOPA TOPB BOT
XCA TOPA BOT cap_cmim w=10u l=20u m=4
XCB TOPB BOT cap_cmim w=10u l=20u m=2
XD BOT BOT cap_cmim w=10u l=20u m=14
Cw0 TOPA__1 BOT 0.30f
Cw1 BOT TOPA 0.22f
Cw2 TOPB BOT 0.50f
Cw3 TOPA__1 TOPB 3.3f
Rw0 TOPA TOPA__1 1
.ends cap_4x2p_cc
