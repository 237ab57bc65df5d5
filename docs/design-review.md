# Design review findings

This document follows each finding of the design review of the architecture, and each case of the second review of the plan, into the project. A finding is closed when the test or run named for it exists and passes. Until then its part stands as a row of signoff/pending, named here.

## 1. Findings of the design review of the architecture

The twelve findings are listed in the following table with the fix the project makes, the test or run that shows the fix, and the pending row of every part that is not built yet.

| no. | finding                                                                  | fix in the project                                                                                                                                                                      | test or run                                                                                                                                       | state                                                                         |
| --- | ------------------------------------------------------------------------ | --------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------- | ------------------------------------------------------------------------------------------------------------------------------------------------- | ----------------------------------------------------------------------------- |
| 1   | A plain diode rectifier leaves DOUT low at vpk 1.5 V                     | The rectifier study of the hand sizing comes first and picks a low-drop rectifier (for example threshold-compensated, biased from VDD), whose lowest output sets the ceiling of V_IH    | Ripple bench with `--schematic` at vpk 1.5 V, sf_fast and ss_slow, edges 0 and dout_min_v at least 2.7 V, before layout                           | not built yet, tagcells:part:hand_sizing and tagcells:part:benches            |
| 2   | The trigger's crowbar current breaks the 20 uA rail row                  | The sizing has a static current allocation, and M3, M4 and M5 are weak enough to stay inside it with the input just above V_IH at ff_fast and ff_leak                                   | Current bench with `--schematic` at ff_fast and ff_leak, vpk 1.5 V, and a sizing test that fails when the computed current exceeds the allocation | not built yet, tagcells:part:hand_sizing and tagcells:part:benches            |
| 3   | A cell with no guard ring passes the layout check                        | The check takes the list of expected rings (from the ring key, or written by the ask_demod layout script) and reports each ring that is missing or open                                 | tcltest case that removes one ring call in a copy and must fail with "missing ring", while the clean copy passes                                  | not built yet, tagcells:part:layout_check                                     |
| 4   | The bench source overstresses the rectifier                              | The bench source clamps the ANT trough at -0.3 V, and a stress bench prints vmax_v, held by the project's row against the kit's sg13_hv rating                                          | Stress bench at ff_fast, VDD 3.6 V, vpk 3.3 V                                                                                                     | not built yet, tagcells:part:benches                                          |
| 5   | A wildcard pending row lets a met row regress                            | .ci/run calls .ci/pending_guard.tcl, which fails on any row with '*' for a configuration that exists, the bare NAME:* row included                                                      | tests/pending_guard.test, whose case with primitives:drc:* beside a primitives.toml must fail the guard                                           | in the project                                                                |
| 6   | The model check reads a report not yet written and misses a swapped edge | `make model-check` runs after `signoff run signoff/demod.toml` and fails on a missing, stale or incomplete report, and section 2.4 adds the edge order rule                             | Patched copies of the model with swapped edges and with one delay doubled must each fail, and so must a run with no report                        | not built yet, tagcells:part:verilog_a                                        |
| 7   | The M3 fault is caught by LVS instead of the hysteresis row              | demod/cells.tcl is the one source of sizes for the schematic netlist and the layout, and the fault patches it and rebuilds both                                                         | On the patched copy `signoff run signoff/demod.toml --only lvs` passes and spec:hysteresis fails with vhys_v below 0.3 V                          | not built yet, tagcells:fault:m3_missized                                     |
| 8   | The xschem netlist has no ask_demod subcircuit                           | make netlists with `--tcl 'set top_is_subckt 1'` and fails unless the file defines `.subckt ask_demod ANT VDD VSS DOUT`                                                                 | The make rule's own check, and `signoff run signoff/demod.toml --only lvs`                                                                        | not built yet, ask_demod stands under demod:* until signoff/demod.toml exists |
| 9   | An NMOS cell without a ptap tie fails LU.b                               | The library refuses an NMOS dict with an ntap ring and draws a ptap row when the ring is none                                                                                           | tcltest case in tests/tagcells.test for the refusal, and DRC on every NMOS set of cells/primitives.tcl in `signoff run signoff/primitives.toml`   | in the project                                                                |
| 10  | The rppd spacing fault is clean in the DRC deck                          | The patch cuts the poly gap between two rppd segments to 0.10 um, below Gat.b, and the EXTBlock added to the GDS is merged across gaps under 0.31 um (EXTB.b)                           | The patched copy fails drc with Gat.b named in report.json, and the clean string passes                                                           | not built yet, tagcells:cell:res_string and tagcells:fault:rppd_spacing_cut   |
| 11  | The MIM area was counted as bare capacitor                               | Units of 1 pF or less with dummy units at row ends, at most 36,000 um2 of MIM arrays, and top plates reached through TopVia1 and TopMetal1                                              | A [[goal]] on the arrays' area, and the floorplan's bounding box checked against the area row before routing                                      | not built yet, tagcells:cell:cap_array                                        |
| 12  | The CI budget was set for 8 cores                                        | `taskset -c 0,1 bash .ci/run` must end within 45 minutes with simulation under 20 CPU minutes, the hysteresis triangle has its own step limit, and benches settle for the measured time | The 2-core stage times in the closing note of each landing that changes a bench, the layout or a fault                                            | not built yet for the benches, tagcells:part:benches                          |

## 2. Cases of the second review of the plan

The second review of the plan (issue 4) found four cases in which a bench or check of the plan passes a design that fails. All four concern parts that are not built yet. The figures in this section are the arithmetic of that review and its example values, not results of a run.

### 2.1 Pause with a slow fall and a residue

The plan's pause bench drives an ideal pause of 28/fc (2.065 us) with fast edges and no carrier at all. ISO 14443-2 fixes only t1 at 28/fc, and a legal carrier can fall slowly, stay below 5 % for just t2 = 10/fc (0.737 us) and keep a residue there. The limiter compresses the carrier but not the residue. If 1.5 A/m gives a 1.5 V peak, the strongest field of 7.5 A/m gives 7.5 V unlimited and leaves 0.375 V peak in the pause, about 0.3 V after a low-drop detector. That is above a V_IL of 0.25 V, so DOUT stays high and the pause is lost, although every row of the ideal bench passes.

The project adds its own pause stimulus, given in the following table. Exactly one DOUT low pulse per pause is required at every corner.

| parameter                    | value                                 |
| ---------------------------- | ------------------------------------- |
| t1, 90 % fall to 5 % rise    | 28/fc (2.065 us)                      |
| t2, time below 5 %           | 10/fc (0.737 us)                      |
| fall from 90 % to 5 %        | 18/fc (1.327 us)                      |
| residue during t2            | 5 % of the unlimited amplitude        |
| residue at vpk 1.5 V         | 75 mV peak                            |
| residue at vpk 3.3 V         | 0.375 V peak (7.5 V unlimited)        |

### 2.2 Mismatch that hides the carrier

Only vhys_v is sampled under mismatch, and that row cannot see a threshold that is too high. At vpk 1.5 V the trigger input may peak only slightly above V_IH (15 mV at sf_fast in the review's example). A sample whose M1 threshold is 20 mV high raises V_IH by about 18 mV. Its hysteresis grows, so the hysteresis row passes, yet DOUT never rises at vpk 1.5 V. Mismatch in a threshold-compensated rectifier lowers the trigger input in the same way and is not sampled at all.

The project adds its own row for ripple.dout_min_v at vpk 1.5 V, at least 2.7 V, with samples = 40 at every corner. The bench starts from no carrier, so that DOUT must rise by itself in every sample, and the whole block is sampled, rectifier included.

### 2.3 Trigger delay in the hysteresis figure

The plan asks for a short triangle on the trigger input and gives no slope. The trigger is weak to save current (3 uA moving 70 fF through 1.65 V takes about 39 ns). A triangle from 0 V to 3.3 V and back in 2 us rises at 3.3 V/us, and a 40 ns delay on each edge then reads V_IH 0.13 V high and V_IL 0.13 V low. A trigger with 0.10 V of true hysteresis reads 0.36 V and passes the 0.3 V row in all 40 samples. The M3 fault would be judged on the same inflated figure.

The triangle's slope must be slow enough that halving it changes vhys_v by less than 10 mV at every corner. Halving the slope removes half of the delay error, so with a 40 ns delay the slope must be 0.25 V/us or less.

### 2.4 Swapped edges inside the 25 % band

The plan uses a point of the model check only where the transistor-level fall and rise delays differ by more than 1.25 times, on the grounds that a swapped edge cannot pass there. With each model delay allowed within 25 % of the transistor-level one, a model can put its longer delay on the wrong edge for any ratio below 1.25/0.75 = 1.67. The 1.25 gate only stops a model that exchanges the two transistor-level values exactly.

The review's example works out as follows. With a transistor-level fall of 0.40 us and rise of 0.30 us, the ratio is 1.33 and the point is used. A model with fall 0.36 us (10 % low) and rise 0.31 us (3.3 % high) passes. The same model with its edges swapped has fall 0.31 us (22.5 % low) and rise 0.36 us (20 % high), and it passes as well. The case holds.

At each point used, the model's longer delay must be on the same edge as the transistor-level longer delay, and each model delay must stay within 25 % of the transistor-level one.

### 2.5 State

The state of the four cases is given in the following table.

| case | subject                              | state                                  |
| ---- | ------------------------------------ | -------------------------------------- |
| 1    | pause with a slow fall and a residue | not built yet, tagcells:part:benches   |
| 2    | mismatch on the carrier level        | not built yet, tagcells:part:benches   |
| 3    | slope of the hysteresis triangle     | not built yet, tagcells:part:benches   |
| 4    | edge order in the model check        | not built yet, tagcells:part:verilog_a |
