* ==============================================================================
* wiring.spice   Test two-device arrays with faulty wiring capacitors
* ==============================================================================

* cap_2x2p_nowire has no capacitor from TOPB to BOT, cap_2x2p_garbled a
* value that is no number, and cap_2x2p_flat hides its wiring in a
* subcircuit of its own.

.subckt cap_2x2p_nowire TOPA TOPB BOT
XCA TOPA BOT cap_cmim w=25.76u l=25.76u m=2
XCB TOPB BOT cap_cmim w=25.76u l=25.76u m=2
XD BOT BOT cap_cmim w=25.76u l=25.76u m=12
Cw0 BOT TOPA 0.50f
Cw1 TOPA TOPB 12.15f
.ends cap_2x2p_nowire

.subckt cap_2x2p_garbled TOPA TOPB BOT
XCA TOPA BOT cap_cmim w=25.76u l=25.76u m=2
XCB TOPB BOT cap_cmim w=25.76u l=25.76u m=2
XD BOT BOT cap_cmim w=25.76u l=25.76u m=12
Cw0 BOT TOPA 0.50f
Cw1 BOT TOPB 0.5.2f
.ends cap_2x2p_garbled

.subckt wires A B C
Cw0 A C 0.50f
Cw1 B C 0.52f
.ends wires

.subckt cap_2x2p_flat TOPA TOPB BOT
XCA TOPA BOT cap_cmim w=25.76u l=25.76u m=2
XCB TOPB BOT cap_cmim w=25.76u l=25.76u m=2
XD BOT BOT cap_cmim w=25.76u l=25.76u m=12
XW TOPA TOPB BOT wires
.ends cap_2x2p_flat
