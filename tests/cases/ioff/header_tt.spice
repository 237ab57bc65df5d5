* tt
* ==============================================================================
* header_tt.spice   Corner header as signoff hands it to a command bench
* ==============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.temp 27
.param vdd=3.3
