* ==============================================================================
* twice.spice   Test arrays with one unit counted twice
* ==============================================================================

* cap_6p holds seven units where the dict asks for six, and the B device
* of cap_2x2p_cc holds three units where the dict asks for two. The
* wiring capacitors of cap_2x2p_cc are those of caps.spice.

.subckt cap_6p TOP BOT
XC TOP BOT cap_cmim w=25.76u l=25.76u m=7
.ends cap_6p

.subckt cap_2x2p_cc TOPA TOPB BOT
XCA TOPA BOT cap_cmim w=25.76u l=25.76u m=2
XCB TOPB BOT cap_cmim w=25.76u l=25.76u m=3
Cw0 BOT TOPA 0.50f
Cw1 BOT TOPB 0.52f
.ends cap_2x2p_cc
