* ==============================================================================
* inputs.spice   Input file named by the test run's report
* ==============================================================================

.subckt pair_a DA DB GA GB S B
.ends
