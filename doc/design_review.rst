.. ==============================================================================
.. design_review.rst   Design review findings, their fixes and tests
.. ==============================================================================

===================
Design review table
===================

The design review of the architecture of rebar-tagcells ran in four rounds,
and the MOS pair cells were given a layout review once they had landed. Every finding is
listed here with its failing case, its severity, the fix and the test or run
that covers it. A finding is closed when its cover exists and passes. Until
then the part that will add the cover stands as a row of signoff/pending, and
that row is named in the cover column.

1. Severity
===========

Each finding is rated on the scale in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Severity
     - Meaning
   * - high
     - The design fails in use, whether or not a row of the specification
       shows it.
   * - medium
     - A check, bench or planted fault can pass a faulty design, or a cell
       loses performance that no row judges.
   * - low
     - A fault of a budget, of the flow or of a document.

2. First round
==============

Three reviewers read the architecture side by side, one on ordinary operation,
one on limits, errors and mode changes, and one on the budgets. They ran small
ngspice decks and an xschem netlist and read the kit's DRC deck. None of them
drew a layout or ran signoff. Their twelve findings are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 4 13 31 7 24 21

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 1
     - Diode rectifier stays below V_IH
     - At vpk 1.5 V a diode-connected sg13_hv_nmos (W 20 um, L 0.45 um)
       ahead of both RC sections leaves a mean of 0.32 V to 0.41 V at the
       trigger input over tt, sf at -40 C, and ss and ff at 85 C. An npn13G2
       diode leaves 0.51 V to 0.57 V. V_IH lies above M1's threshold of
       0.48 V to 0.66 V, so DOUT stays low with the carrier present.
     - high
     - The rectifier study comes first in the hand sizing. It picks a
       low-drop rectifier (for example threshold-compensated and biased from
       VDD), and its lowest output sets the ceiling of V_IH.
     - The rectifier study (``make rectifier-study``, sizing/rectifier.txt,
       sizing report section 3): at vpk 1.5 V the diode-connected NMOS
       leaves means of 0.325 V to 0.416 V and the npn diode 0.515 V to
       0.643 V over sf_fast, ss_slow and the crossings. The chosen
       threshold-compensated PMOS with a 10 kOhm, 15 pF detector leaves
       0.758 V at its lowest (ss_passive_bcs), and V_IH is held under each
       corner's level (sizing/trigger.tcl, test trigger-5.3). The ripple
       bench with ``--schematic`` stays pending, tagcells:part:benches.
   * - 2
     - Crowbar current of the trigger
     - With M4 and M5 at minimum length and the input 50 mV above V_IH at
       vpk 1.5 V, the static supply current is 53 uA (ss_slow) to 164 uA
       (ff_fast). Over a modified Miller frame that is about 40 uA to
       150 uA against the 20 uA rail row.
     - high
     - The sizing holds a static current allocation and keeps M3, M4 and M5
       weak. M4 and M5 at W/L 0.1 gave 2.1 uA to 7.2 uA at the same
       thresholds.
     - sizing/trigger.tcl draws M4 and M5 at W 0.4 um and L 3.745 um so that
       the crowbar stays inside the trigger's 10 uA share at every corner
       and crossing: 9.81 uA by hand and 9.93 uA simulated at ff_fast
       (sizing/trigger_sim.txt, sizing report section 6). Tests
       trigger-3.16 to 3.19, 4.10, 4.11, 5.5, 6.9 to 6.11 and 10.4 fail
       above the share. The current bench with ``--schematic`` stays
       pending, tagcells:part:benches.
   * - 3
     - Missing guard ring passes the layout check
     - The check looked for open rings only. A cell drawn with no ring at all
       gave it nothing to report, and it exited 0.
     - medium
     - The check reads the rings the cell must have (from the ring key, or
       written by the ask_demod layout script) and reports each one that is
       missing or open.
     - tests/layout_check.test, case ring-call-removed: a copy of the
       library with the ring call taken out of the MOS cells
       (tests/cases/layout/ring_call_removed.patch) must fail with "missing
       ring", and case ring-call-kept, the same copy without the patch,
       must pass.
   * - 4
     - Bench stimulus overstresses the rectifier
     - An ideal source driving ANT with vpk sin(wt) swings it to -3.3 V. The
       ANT junction then carries 3.75 mA peak and the rectifier sees 4.55 V
       from gate to channel, and signoff judges no device voltage.
     - medium
     - The bench source clamps the ANT trough at -0.3 V. A stress bench
       prints vmax_v, which a row of the project's own holds to the kit's
       sg13_hv rating.
     - Stress bench at ff_fast, VDD 3.6 V and vpk 3.3 V. Pending,
       tagcells:part:benches.
   * - 5
     - Wildcard pending row hides a regression
     - A row such as demod:spec:* covers every item of the check. An area met
       at one landing and 85,000 um2 at the next still ends SIGNOFF OPEN with
       exit 0. A bare demod:* covers nothing by itself.
     - medium
     - Once a configuration exists, its pending rows name single items.
       .ci/run calls .ci/pending_guard.tcl, which refuses any row with '*'
       for that configuration, the bare NAME:* row included.
     - tests/pending_guard.test, cases check-wildcard and bare-wildcard. In
       the project.
   * - 6
     - Model check runs early and misses a swap
     - The comparison ran with the tcltest suites, before the sign-off run
       wrote report.json, so a clean clone failed or read stale figures.
       Where fall and rise delays cross between vpk 1.5 V and 3.3 V, a model
       with its edges swapped passes a 25 % band.
     - medium
     - ``make model-check`` runs after ``signoff run signoff/demod.toml``,
       fails on a missing, stale or incomplete report, and uses only points
       whose fall and rise differ by more than 1.25 times. Finding 16 adds
       the edge order.
     - Model patches with swapped edges and with one delay doubled must each
       fail, and so must a run with no report. Pending,
       tagcells:part:verilog_a.
   * - 7
     - M3 fault caught by LVS
     - Sizes sat in a generated dict that only the layout script read. The
       M3 patch changed the layout and not the schematic, LVS failed on size,
       and spec:hysteresis never ran on a matching extraction.
     - medium
     - demod/cells.tcl is the one committed source of sizes for the
       schematic netlist and the layout. The fault patches it, and its entry
       rebuilds both.
     - On the patched copy ``signoff run signoff/demod.toml --only lvs``
       passes and spec:hysteresis fails with vhys_v below 0.3 V. Pending,
       tagcells:fault:m3_missized.
   * - 8
     - Netlist holds no ask_demod subcircuit
     - ``xschem -n -s -q -x`` netlists the top level with top_is_subckt 0
       and writes .subckt and .ends as comments. LVS finds no ask_demod, and
       every bench stops on an unknown subcircuit.
     - low
     - Netlist with ``--tcl 'set top_is_subckt 1'``, and make fails unless
       the file defines ``.subckt ask_demod ANT VDD VSS DOUT``.
     - The make rule's own check, and
       ``signoff run signoff/demod.toml --only lvs``. Pending under demod:*
       until signoff/demod.toml exists.
   * - 9
     - NMOS cell without a ptap fails LU.b
     - The kit deck flags LU.b on N+ active in PWell with no ptap within
       20 um. An NMOS stack with ring none, or an NMOS pair in an ntap ring,
       fails DRC on its own.
     - high
     - The library refuses an NMOS dict with an ntap ring, and draws a ptap
       row when the ring is none.
     - tests/tagcells.test, cases ntap-on-sg13_lv_nmos and
       ntap-on-sg13_hv_nmos, and the DRC of
       ``signoff run signoff/primitives.toml``, clean on all 11 cells at
       commit ca25894 (primitive datasheet, section 3). In the project.
   * - 10
     - rppd spacing fault is clean in DRC
     - The kit deck has no rppd-to-rppd space rule, and Magic's GDS merges
       pSD, SalBlock and EXTBlock across small gaps. Only Gat.b (0.18 um)
       is left, so a gap cut to 0.25 um is clean. EXTBlock added per segment
       could also raise EXTB.b on the clean string.
     - medium
     - The patch cuts the poly gap to 0.10 um. The EXTBlock added to the GDS
       is merged across gaps under 0.31 um (EXTB.b).
     - The patched copy fails drc with Gat.b named in report.json, and the
       clean string passes: faults item rppd_spacing_cut of
       ``signoff run signoff/primitives.toml`` at commit 26b7762, caught by
       drc at res_10k_w2_f8/Gat.b (18 places), with all three strings
       clean (primitive datasheet, section 9). In the project.
   * - 11
     - MIM area counted as bare capacitor
     - Each unit needs its own Metal5 plate with enclosure and wide-metal
       space, so the pitch is the unit side plus about 1.8 um. With a ring
       of unit-sized dummies, 36 pF takes 57,800 um2 in 1 pF units and
       84,100 um2 in 7.5 pF units, beyond the 80,000 um2 area row.
     - low
     - Units of 1 pF or less with dummy units at row ends only, which puts
       36 pF at about 35,000 um2. MIM arrays take at most 36,000 um2, and
       top plates are reached through TopVia1 and TopMetal1 (MIM.h).
     - Spec rows area_30p_r3 and area_6p of signoff/primitives.toml hold
       the 30 pF and 6 pF arrays to their shares of the 36,000 um2
       (30,000 um2 and 6,000 um2). The units share one Metal5 plate, so
       the pitch is the unit side plus 0.6 um, and the two arrays take
       31,261 um2 (primitive datasheet, sections 10 and 16). The
       floorplan's bounding box against the area row waits for the
       demodulator's layout, tagcells:part:benches.
   * - 12
     - CI budget set on 8 cores
     - An estimate of 17 to 30 min on 8 cores is 36 to 58 min on 2. The
       first trigger of 45 min on 8 cores allowed 110 to 150 min on 2, past
       the 120 min cut-off. The hysteresis bench ran 80 times (40 samples,
       then 40 under the M3 fault) with no bound on its length.
     - low
     - ``taskset -c 0,1 bash .ci/run`` must end within 45 min, with
       simulation under 20 CPU min. The hysteresis triangle is short with a
       step limit of its own, and benches settle for the measured time.
     - The 2-core stage times in the closing note of each landing that
       changes a bench, the layout or a fault. Pending for the benches,
       tagcells:part:benches.

Two points of the first round were noted and not counted. The first plan's
pause of 3.0 us lay just outside the 28/fc to 40.5/fc of ISO 14443-2, and it is
now 28/fc (2.065 us). Driving the trigger's inner node by its hierarchical name
was found to work in ngspice.

3. Second round
===============

A second reading of the plan against the statement of work found four cases in
which a bench or check passes a design that fails. Nothing was simulated for
them. Their figures are the review's arithmetic and example values, not the
results of a run.

3.1 Findings
------------

The four findings are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 13 31 7 24 21

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 13
     - Slow pause with a residue never applied
     - The only pause had fast edges and no carrier. ISO 14443-2 allows a
       slow fall and a 5 % residue for t2 = 10/fc. At 7.5 A/m the carrier
       is 7.5 V unlimited, so the residue is 0.375 V peak, about 0.3 V after
       a low-drop detector and above a V_IL of 0.25 V. DOUT never falls,
       while every row passes.
     - high
     - The slow_pause bench (section 3.2), with the project's row
       low_pulses exactly 1 at every corner.
     - The rectifier study runs the slow pause on the chosen rectifier at
       every corner and crossing: the trigger input falls to 0.026 V at
       most (fs_slow, vpk 3.3 V), because the compensation collapses below
       the bias diode's threshold, against a lowest hand V_IL of 0.251 V
       (sizing report sections 3.3 and 4). The row of signoff/demod.toml
       stays pending, tagcells:part:benches.
   * - 14
     - Mismatch hides the carrier
     - At vpk 1.5 V and sf_fast the trigger input can peak only 15 mV above
       V_IH. A sample with M1's threshold 20 mV high raises V_IH by about
       18 mV, so DOUT never rises, yet its hysteresis grows and the
       40-sample row passes.
     - high
     - The project's row ripple.dout_min_v at least 2.7 V at vpk 1.5 V with
       samples = 40 at every corner. The ripple bench starts with no
       carrier, and the whole block is sampled, rectifier included.
     - That row of signoff/demod.toml. Pending, tagcells:part:benches.
   * - 15
     - Trigger delay widens the hysteresis
     - A 0 V to 3.3 V triangle over 2 us rises at 3.3 V/us. With 40 ns of
       trigger delay on each edge (3 uA moving 70 fF through 1.65 V) the
       loop grows by about 0.26 V, so 0.10 V of true hysteresis reads
       0.36 V in all 40 samples. The M3 fault is judged on the same figure.
     - medium
     - The triangle must be slow enough that halving its slope changes
       vhys_v by less than 10 mV at every corner. With 40 ns of delay that
       means 0.25 V/us or less.
     - A run at half the slope at every corner, recorded with the bench.
       Pending, tagcells:part:benches.
   * - 16
     - Model check passes swapped edges
     - Transistor-level fall 0.40 us and rise 0.30 us give a ratio of 1.33,
       so the point is used. A model with fall 0.36 us and rise 0.31 us
       passes the 25 % band, and so does the same model with its edges
       swapped (-22.5 % and +20 %). The band passes a swap for any ratio
       below 1.25 / 0.75 = 1.67.
     - medium
     - At each point used, the model's longer delay must lie on the same
       edge as the transistor-level longer delay, and the 25 % band stays.
     - The swapped-model patch must fail ``make model-check``. Pending,
       tagcells:part:verilog_a.

3.2 Slow pause
--------------

The stimulus of finding 13 is set by the figures in the following table. Only
t1 is fixed at 28/fc by ISO 14443-2, and the limiter compresses the carrier
but not the residue.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Parameter
     - Value
   * - t1, from the 90 % fall to the 5 % rise
     - 28/fc (2.065 us)
   * - t2, time below 5 %
     - 10/fc (0.737 us)
   * - fall from 90 % to 5 %
     - 18/fc (1.327 us)
   * - residue during t2
     - 5 % of the unlimited amplitude
   * - residue at vpk 1.5 V
     - 75 mV peak
   * - residue at vpk 3.3 V
     - 0.375 V peak (7.5 V unlimited)

4. Third round
==============

One reviewer read the later changes to the plan (the mirror and stack keys,
the kit-rule measurement, the slow pause and the crossings) and ran small
decks and the kit's DRC deck on test shapes. The four findings are given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 13 31 7 24 21

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 17
     - LU.b script and deck cannot agree both ways
     - An N+ strip 25 um long with a ptap 1 um past one end reaches 26 um at
       its far end. The project's script fails it, while the kit deck, which
       flags only a shape with no part inside 20 um, passes it. A rule that
       each must agree with the other cannot hold.
     - medium
     - Every LU.b failure that the deck reports must also fail the script.
       The 26 um strip is kept as a recorded case where the script is
       stricter.
     - tests/kit_rules.test, case lub_strip_25 (26.000 um, which the
       script fails and the deck passes), with the deck's verdict on every
       case recorded in that file (primitive datasheet, section 12).
   * - 18
     - Highest V_IH lies off the corners
     - A trial trigger (M1 and M2 at 2/0.45, M3 at 0.4/1, M4 and M5 at
       0.4/4, M6 at 2/0.45, W/L in um) has V_IH 1.143 V at worst over the
       six corners and three crossings, and 1.244 V at ss, -40 C and 3.6 V.
       A design with 15 mV of margin misses by about 85 mV there while every
       row passes.
     - high
     - Slow and cold at 3.6 V (ss and sf, RES and CAP wcs) join the
       crossings, because V_IH rises with VDD and the detector's level does
       not.
     - The kit fit covers the seven crossings, and the sizing holds V_IH
       under each corner's own carrier level. At ss_cold_3v6 V_IH is
       0.868 V by hand and 0.829 V simulated against a level of 0.935 V;
       the least simulated margin is 67 mV at sf_fast (sizing report
       section 4, sizing/trigger_sim.txt). The crossing run of the ripple
       bench stays pending, tagcells:part:crossings. The primitives'
       shortest benches have
       run at all seven crossings, ss and sf at -40 C and 3.6 V among them
       (``make crossings`` at commit 83a8b49, primitive datasheet, section
       14).
   * - 19
     - M3 fault caught by a void run
     - The hysteresis bench drives the trigger input, an inner net. Under a
       layout fault signoff keeps only nets labelled in the top cell, so the
       source loses its node and ngspice stops. The void run fails
       spec:hysteresis and counts as caught, as a patch that changes
       nothing would.
     - medium
     - Every net that a bench drives or probes is labelled on metal in the
       top cell of ask_demod. The fault's item must show vhys_v printed and
       below 0.3 V.
     - The fault's item of report.json, quoted in the closing note of its
       landing. Pending, tagcells:fault:m3_missized.
   * - 20
     - Mismatch loses the slow pause
     - After a low-drop detector the 0.375 V residue leaves 0.250 V
       (0.261 V at wcs) at the trigger input. V_IL follows the M5 to M6
       threshold difference with a weight of about 0.83, so its sigma is
       about 5 mV, and 40 samples of the trial trigger spread it from
       0.243 V to 0.270 V. A design less than 11.5 mV clear at nominal
       passes low_pulses = 1 there and loses the pause in low samples.
     - high
     - slow_pause.low_pulses is held under samples = 40 at every corner.
     - The window keeps V_IL at least 20 mV (3 sigma is 10.9 mV by hand)
       above the slow pause's lowest level of 0.026 V. The lowest V_IL is
       0.251 V by hand (ss_cold_3v0) and 0.283 V simulated (ff_hot_3v0),
       so the pause clears it by more than 0.2 V (sizing report section 4,
       sizing/trigger_sim.txt). The 40-sample row stays pending,
       tagcells:part:benches.

5. Layout review of the MOS pairs
=================================

The pair cells of cells/primitives.tcl were extracted with ``signoff extract``
at commit 0a4a36b. In the row as drawn there, the Metal3 buses were stacked S,
DA, DB upward from the row, the GA bus lay above the row and GB below it, and
the dummies at each end had both diffusions on the net of the end strip beside
them.

5.1 Extracted capacitance
-------------------------

The capacitances read from build/extracted/CELL.spice are given in the
following table, in fF. DA and DB are each net's total capacitance, and the
next four columns are the capacitance between two nets. DA / DB is their ratio.
An empty cell was not read in the review.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 9 9 9 9

   * - Cell
     - DA
     - DB
     - DA / DB
     - DA to S
     - DB to S
     - DB to GA
     - DA to GB
   * - pair_hvn_w2_l1_f4_cc
     - 7.77
     - 5.22
     - 1.49
     - 3.80
     - 0.65
     - 0.197
     - 0.001
   * - pair_lvn_w1_l0p13_f8_cc
     - 9.44
     - 7.59
     - 1.24
     -
     -
     - 0.337
     - 0.136
   * - pair_hvp_w4_l2_f12_cc
     - 33.6
     - 22.1
     - 1.52
     -
     -
     -
     -
   * - pair_hvp_w0p5_l0p4_m2_cc
     - 5.51
     - 3.78
     - 1.46
     -
     -
     - 0.178
     - 0.000

5.2 Balance in a comparator
---------------------------

The extracted pair_hvn_w2_l1_f4_cc was run in a transient as an integrating
comparator, with both drains precharged and a 60 uA tail. The gate difference
at which both drains crossed together is given in the following table. The DC
offset bench cannot see this offset, because no capacitance carries current at
DC.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Netlist
     - Gate difference (mV)
   * - schematic
     - 0.001
   * - extracted at commit 0a4a36b
     - 29.5
   * - random offset sigma at commit ca25894 (primitive datasheet, section 4)
     - 4.04

5.3 Findings
------------

The three findings of the layout review are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 13 31 7 24 21

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 21
     - Unequal drain wiring
     - DA ran beside S along the whole row (3.80 fF against 0.65 fF for DB
       in pair_hvn_w2_l1_f4_cc). DB's Metal2 risers were 0.51 um longer and
       passed under two other buses. DA carried 1.24 to 1.52 times the
       capacitance of DB (section 5.1), and with finding 22 the pair needed
       29.5 mV to balance (section 5.2).
     - high
     - The row is redrawn with drain buses of equal length and equal
       neighbours, and with equal risers for both devices.
     - Symmetry rows of signoff/primitives.toml (bench
       cells/benches/symmetry.tcl), cdrain_ratio at most 1.05 for every pair
       cell, and cells/benches/balance.tcl before and after the redraw
       (section 5.4).
   * - 22
     - Unequal gate wiring
     - In ABBA the GA bus spanned the whole row and GB only the inner group.
       Every riser crossed GA, and GA lay over B's poly tips (DB to GA
       0.197 fF against DA to GB 0.001 fF in pair_hvn_w2_l1_f4_cc). B's gate
       heads were a mirror image of A's in y, so a vertical poly shift moves
       the two devices unequally.
     - high
     - Gate buses of equal length, and B's gate heads a translated copy of
       A's.
     - Symmetry rows, cgate_ratio at most 1.05 and ccross_ff at most
       0.02 fF for every pair cell, and the balance bench as for finding 21.
   * - 23
     - Drain beside a dummy on its own net
     - With fingers x multiplier odd, each drain's end strip lay beside a
       dummy whose diffusions were both on that drain's net. In
       pair_hvn_w0p8_l0p5_f5_id this adds about 90 % to the drain's own
       capacitance.
     - medium
     - Dummy strips beyond a row's end strip are tied to S, so a drain keeps
       only its end strip.
     - As for finding 21, and the total capacitance of DA before and after
       the redraw (section 5.4).

5.4 Figures of the redraw
-------------------------

The figures that close findings 21 to 23 are given in the following table. The
symmetry figures after the redraw are from ``signoff run
signoff/primitives.toml`` on a clean clone at commit d59946c, where every
symmetry row passed. The balance figures are from ``tclsh
cells/benches/balance.tcl NETLIST pair_hvn_w2_l1_f4_cc FOLDER`` on the
netlists kept in tests/fixtures/pair, and the capacitances from ``signoff
extract`` at 0a4a36b and d59946c. The balance offset after the redraw must lie
below a tenth of the pair's random offset sigma, 0.40 mV for
pair_hvn_w2_l1_f4_cc.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 14 26

   * - Figure
     - Cell
     - Made by
     - Limit
     - Result
   * - cdrain_ratio, before and after
     - every pair cell
     - cells/benches/symmetry.tcl
     - at most 1.05
     - 1.244 to 1.522 before, 1.0000 to 1.0003 after
   * - cgate_ratio, before and after
     - every pair cell
     - cells/benches/symmetry.tcl
     - at most 1.05
     - 1.030 to 1.652 before, 1.000 to 1.028 after
   * - ccross_ff, before and after
     - every pair cell
     - cells/benches/symmetry.tcl
     - at most 0.02 fF
     - 0.002 to 0.363 fF before, 0.0000 to 0.0029 fF after
   * - balance offset, before the redraw
     - pair_hvn_w2_l1_f4_cc
     - cells/benches/balance.tcl
     -
     - -62.02 mV
   * - balance offset, after the redraw
     - pair_hvn_w2_l1_f4_cc
     - cells/benches/balance.tcl
     - below 0.40 mV
     - 0.025 mV
   * - DA total capacitance, before and after
     - pair_hvn_w0p8_l0p5_f5_id
     - ``signoff extract``
     -
     - 7.84 fF before, 4.99 fF after

The balance bench gives -62.02 mV before the redraw where the layout review
quoted 29.5 mV. The hand estimate from the wiring capacitances alone is about
53 mV, and a one-off run of the bench with 10 pF added from the source node
to ground, not kept in the project, gave -58.1 mV, so the review's figure may have been the shift of each gate rather
than the full difference. This has not been settled. The limit of 0.40 mV is
held against the full difference, which the redraw meets under either reading.
The figures of every cell are given in the primitive datasheet, section 4.

6. Later findings
=================

The work that built the mirror and the stacked switch gave finding 24, the
work that built the npn13G2 pair and the rppd string gave findings 25 to 28,
and the work that built the cap_cmim array, the via strap and the kit-rule
measure gave findings 29 to 32. They are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 13 31 7 24 21

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 24
     - Corners above the hv rating
     - The locked corners ff_fast, fs_slow and ff_leak put VDD at 3.6 V,
       while the kit's process specification rates the sg13_hv gate at
       3.3 V at most (HV-NMOS and HV-PMOS sections). An on-resistance bench
       at V_GS = VDD would apply 3.6 V to every hv gate, and any bench that
       checks ratings would refuse the corner.
     - medium
     - The on-resistance bench and the kit fit hold the hv gate drive at
       3.3 V at the 3.6 V corners, and the bench refuses more than the
       rating; the off-current bench holds the hv drain at 3.3 V the same
       way. For the demodulator the architecture, section 8, now gives the
       answer: its stress rows hold 3.3 V at the corners whose rail is
       3.3 V or 3.0 V, and 3.6 V at every corner, the rail's upper
       tolerance, at which the kit's own I/O cell library is characterised.
     - tests/ron.test (the refusal above the rating), tests/ioff.test,
       cases ioff-1.3 and ioff-1.5, and tagcells:part:benches for the
       stress rows.
   * - 25
     - delta-V_BE rows out of reach, and no pending row for them
     - The rows of npn_1x8_nx1_cc compare delta-V_BE with V_T ln 8 and its
       slope with (k/q) ln 8 within 3 %. The kit's npn13G2 model has an
       emission coefficient of 1.018 rising by 1.5e-4 per K and a reverse
       Early voltage of 5.3 V, so the extracted pair reads 3.37 % high at
       85 C and 7.31 % steep. The locked pending list takes no
       primitives:spec row, so a plain row would fail the run.
     - medium
     - None in the layout: Nx 2, Nx 4 and a 1:24 array moved neither figure
       by more than 0.05 % (doc/out_of_reach). The two rows were stretch
       rows at first. Since commit f277971 they gate with those records
       and stand in signoff/pending with their best figures, beside rows
       that hold delta-V_BE within 1 % of NF(T) V_T ln 8 and its slope
       within 2 %, with NF and TNF read from the kit's model. The row
       tagcells:cell:npn_pair, which named the same two rows, was taken
       out of signoff/pending once the cell was built and run at the
       crossings, because those two rows keep the pair open by
       themselves.
     - The spec check of ``signoff run signoff/primitives.toml`` at commit
       26b7762 (primitive datasheet, section 8), and
       tests/signoff_config.test, case out-of-reach-rows.
   * - 26
     - rppd bar off the generator's grid
     - The kit's rppd generator centres each bar on its origin, so a W or L
       that is an odd multiple of 5 nm is rounded by Magic. L 9.375 um was
       drawn and extracted as 9.38 um against 9.375 um in the schematic,
       and W 0.505 um stopped the drawing.
     - low
     - The library refuses a res_string W or L off the 0.01 um grid, naming
       the key, and the 5 kOhm and 10 kOhm sets take L 9.38 um.
     - tests/res.test, the W and L grid cases.
   * - 27
     - Equal-sided npn rows blind to the emitter wiring
     - Magic extracts no wire resistance to an npn13G2, so the rows of the
       1:1 pairs read exactly 0 mV and would not see an emitter path of
       one device that is longer than the other's.
     - low
     - None yet. Every unit's emitter runs the same way to the nearer ring
       line, mirrored right of the array's centre (primitive datasheet,
       section 8). A bench on an extraction
       with wire resistance would need the project's own extracted netlist.
     - None; named here as a known weakness.
   * - 28
     - Tied substrate of the npn pair is E
     - The npn_pair cell has no substrate port, so its substrate ring and
       every npn13G2's fourth terminal sit on E. A bandgap that puts E
       above ground would bias the substrate ring away from the chip's
       substrate.
     - low
     - The ports follow the architecture (CA CB BA BB E), and the datasheet
       says that E carries the ring. A core with E on ground is the use
       intended.
     - The LVS of ``signoff run signoff/primitives.toml`` at commit 26b7762,
       which matches the fourth terminal on E.
   * - 29
     - Current limits given at 105 C only
     - The plan sizes the straps from the kit's current density limits at
       125 C, while the SG13G2 Process Specification, section 2.15, gives
       them for 11 years at 105 C (note A.v). A strap sized to those
       figures would carry about 1.7 times the current that the same
       lifetime allows at 125 C.
     - medium
     - lib/tagcells/current_limits.txt keeps the kit's figures with the
       derating of Black's equation at equal lifetime (n = 2, Ea = 0.7 eV),
       a factor of 0.583 from 105 C to 125 C, and the library and
       check/strap_current.py both compute it from that file.
     - tests/strap.test (the 1 mA set against a hand calculation, and one
       step each side of every limit), and ``make strap-check`` on every
       strap.
   * - 30
     - Tall rows beyond the reach of their tie
     - The library accepted any W up to 100 um. On tap rows (ring none) a
       pair of W 35 um reaches 20.01 um from its tie, beyond LU.b, and a
       ring around a row of W 100 um and 40 fingers leaves its centre
       52.5 um from the ring. The review's cases, an sg13_hv_nmos pair of
       W 25 um and 12 fingers and an sg13_hv_pmos pair of W 30 um and 6
       fingers, both on tap rows, measure 15.01 um and 17.51 um as drawn
       at this work, and the kit's decks and signoff's drc pass both. The
       26 um and the LU.a violation quoted for them were not reproduced.
     - medium
     - The library works out the largest distance from the row's diffusion
       to its tie from the dict and refuses a row beyond 20 um (LU.b, and
       LU.a for P+ in the N-well), naming W.
     - tests/tagcells.test, the tie cases (20.00 um passes, 20.01 um is
       refused), and tests/tie_reach.test, which draws both review cases
       and the row at the limit and finds the library's figure equal to the
       script's on every MOS cell.
   * - 31
     - Straps that signoff cannot judge
     - A strap holds no device and joins A and B by design, so signoff's
       LVS refuses it ("the schematic holds no device") and its extraction
       refuses it ("the ports A and B are shorted").
     - low
     - Each strap's lvs and pex items are 'tool:' rows of signoff/pending.
       DRC passes on all three.
     - tests/ring_extract.test, the strap cases (one node holding both A
       and B, and two nodes when the vias are removed).
   * - 32
     - Unequal neighbours in the two-device array
     - In cap_2x2p_cc the B units stand at the row ends beside the dummies,
       whose top plates are on BOT, so TOPB couples 4 fF more to BOT than
       TOPA and C_A / C_B reads 0.2 % off the unit ratio.
     - low
     - The ratio row held it at most 0.5 %. Finding 36 gave the same case
       with its extracted figures, and the cross-quad in a dummy ring now
       mends it.
     - Rows ratio_2x2p_cc, cwire_2x2p_cc and couple_2x2p_cc of ``signoff
       run signoff/primitives.toml`` (primitive datasheet, section 10).

7. Fourth round
===============

The landed primitives were given a layout review (extraction of every new
cell, geometry read with KLayout), a draw of 103 further parameter sets of
all eight kinds, a second computation of every figure that the project
computes itself, and a probe of the tests with small mutations and bad
input. One reviewer then read the plan's changes and the next three work
orders and ran small decks with a stand-in trigger. Findings 33 to 47 are
theirs, findings 48 and 49 came from the work that mended the first
nine, finding 50 from the work that built the layout check, and findings
51 and 52 from the hand sizing. Findings 42, 43 and 45 to 47 bear on the demodulator, which is not
built yet, so their covers are rows of signoff/pending. They are given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 13 31 7 24 21

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 33
     - A stack's end dummy bypasses the stack
     - In a stack with an odd unit count the dummy beside the D end strip
       had its outer strip on S, so the subcircuit held XD1 D B S B, an off
       device across the whole stack. The extracted stack_hvn_w2_l0p45_s2
       at tt, D at 3.3 V and the gates, S and B at 0, leaked 320 fA against
       45.3 fA without it at 27 C.
     - high
     - Every strip beyond an end strip takes that end strip's net, so each
       dummy is shorted on one net, in stacks, pairs and mirrors alike
       (primitive datasheet, section 3). The same stack now reads 60.6 fA
       at tt and 10.38 pA at ff_leak, against 49.4 fA and 10.32 pA for its
       devices without dummies (``signoff sim signoff/primitives.toml
       ioff_hvn_w2_l0p45_s2`` at commit a176d7d).
     - tests/dummy_nets.test (every written subcircuit, and a copy of the
       library with the old rule, which fails on the four cells with a
       drain at a row end); the ioff rows of ``signoff run
       signoff/primitives.toml`` at tt and ff_leak; tests/ioff.test,
       case ioff-3.5.
   * - 34
     - The npn 1:8 core has no dummy rows
     - The 3 x 3 common-centroid array had dummies only at its row ends, so
       A had active neighbours on four sides while six of the eight B units
       sat at the array edge.
     - medium
     - A common-centroid npn array sits inside a ring of dummy units as
       wide as the dummies key, a 5 x 5 site array for 1:8 (primitive
       datasheet, section 8).
     - tests/npn.test, cases grid-ring-* (no active unit on the array edge,
       and the dummy count), the LVS of npn_1x8_nx1_cc (25 devices), and
       ``make layout-check``, whose case dummy-npn-ring in
       tests/layout_check.test fails the array with one ring dummy removed.
   * - 35
     - The npn units see different wiring
     - A's risers stopped at the inner Metal3 bus and B's ran on to the
       outer one. On npn_1x1_nx1_id collector to base was 0.290 fF for A
       and 0.017 fF for B.
     - medium
     - Every unit has risers of equal length with equal crossings, and a
       1:1 row is drawn as its own mirror image with A and B exchanged.
       npn_1x1_nx1_id now reads 0.086 fF for both.
     - Rows ccollector, cbase and ccb of the 1:1 sets (tests/npn_symmetry.test
       for their bench), and tests/npn.test, cases plan-* and
       built-mirror-*.
   * - 36
     - The two-device MIM array loads one device more
     - In cap_2x2p_cc (D B A A B D) TOPA had 6.46 fF to BOT and TOPB
       10.53 fF, and TOPA to TOPB was 12.15 fF, which the bench could not
       see because it holds the other plate at AC ground.
     - medium
     - Two-device arrays are a cross-quad in two core rows, the upper row
       the lower one turned 180 degrees, inside a full ring of dummy units
       on BOT (primitive datasheet, section 10). In cap_2x2p_cc both top
       plates now hold 13.48 fF to BOT and couple 10.66 fF to each other
       (``signoff run signoff/primitives.toml`` at commit 074179c).
     - Rows cwire_2x2p_cc (at most 1.05) and couple_2x2p_cc (at most
       12.15 fF); tests/mim.test, cases mim-6.*; tests/cap.test, cases
       centroid-*, neighbours-* and ring-*.
   * - 37
     - A short MIM side is accepted and drawn dirty
     - cap_cmim dicts of that draw with a unit side near the documented 2 um
       lower end were drawn and failed MIM.h, TM1.a, TM1.b and LVS, and
       other sides there were refused by a generator message that names no
       key.
     - medium
     - The TopMetal1 plate stands 0.52 um inside the MIM and must meet TM1.a,
       so W and L are at least 2.68 um, and W at least 4.12 um for two
       devices, whose Metal5 crossings must keep M5.e. A smaller side is
       refused naming W or L. The arrays at the bounds passed DRC, LVS and
       extraction in a run outside CI (primitive datasheet, section 10).
     - tests/cap.test, cases bound-* (one grid step inside and past each
       bound for W and L, one and two devices) and draw-bounds*.
   * - 38
     - Out-of-reach rows were made stretch rows
     - The two delta-V_BE rows of npn_1x8_nx1_cc that the kit's model puts
       out of reach (3.37 % and 7.31 % against 3 %) were stretch rows,
       which gate nothing and stay off the pending list.
     - medium
     - They gate with their out_of_reach records and stand in the locked
       pending list with their best figures. Beside them, rows hold
       delta-V_BE within 1 % of NF(T) V_T ln 8 at -40, 27 and 85 C and its
       slope within 2 %, with NF and TNF read from the kit's model file.
     - The spec check of ``signoff run signoff/primitives.toml``;
       tests/dvbe.test, cases dvbe-2.11 to 2.17 (a 1:7 array reads 6.42 %
       low, and the wrong sign) and dvbe-6.* (the model reader).
   * - 39
     - A second cell of the same name overwrites the first
     - A pair, then another pair, then a ring built under one name were
       all accepted, and the last one's .mag and .spice won.
     - medium
     - A name already built in the Magic session, of any kind and in any
       case, or held by Magic already, is refused naming the key name.
     - tests/build.test, cases name-*.
   * - 40
     - Magic without the kit's technology builds empty cells
     - With a wrong PDK_ROOT Magic falls back to its minimum technology,
       the library wrote a .mag with no layers and a 0-byte GDS, and
       cells/build.tcl printed that it had built the cell and exited 0.
     - medium
     - The library draws nothing unless ihp-sg13g2 is loaded, cells/build.tcl
       exits 1 on any failure, and make checks every view with
       cells/check_views.tcl.
     - tests/build.test, cases nokit-*, views-* and make-nokit.
   * - 41
     - Validation does not bound counts
     - fingers, multiplier and dummies of 999999 ran for ten minutes and
       took 20 GB before the process was stopped.
     - medium
     - Every count of every kind has a largest value with its reason, in
       one table of lib/tagcells/params.tcl (primitive datasheet, section
       2), and is refused at once naming the key.
     - tests/bounds.test (each bound at and just past it, and the 999999
       dict refused within 1 s).
   * - 42
     - The M3 fault cannot take the hysteresis below 0.3 V
     - With V_IL near the 0.25 V residue floor the trial trigger keeps
       0.36 V to 0.54 V of hysteresis over the six corners with M3 removed.
     - high
     - V_IL is raised by a weaker M6 until M3 at its smallest drawn size
       takes the hysteresis below 0.3 V at one corner or more
       (architecture, section 5).
     - sizing/trigger.tcl raises V_IL as far as the hysteresis bound
       allows and draws M3 at W 0.4 um and L 10 um. With M3 at W 0.4 um
       and L 100 um the hand hysteresis falls to 0.226 V at ff_leak (test
       trigger-5.8, sizing report section 5.2). The schematic run and the
       fault stay pending, tagcells:part:benches and
       tagcells:fault:m3_missized.
   * - 43
     - The V_GS rating holds only for long gates
     - The process specification rates sg13_hv V_GS at 3.3 V for L of at
       least 0.6 um (NMOS) and 0.5 um (PMOS); the trial trigger used
       0.45 um.
     - high
     - Every sg13_hv_nmos of ask_demod has L of at least 0.6 um and every
       sg13_hv_pmos at least 0.5 um.
     - sizing/trigger.tcl refuses shorter gates (tests trigger-4.4, 4.5 and
       5.2), and the rectifier study draws none (sizing report section 3).
       The test on demod/cells.tcl comes with that file, demod:* in
       signoff/pending.
   * - 44
     - A dummy ring around every MIM array breaks the area budget
     - At 695 um2 a site the 30 pF array with a full ring takes 56 to 60
       sites, about 45,800 um2 for both arrays against 36,000 um2.
     - medium
     - The ring is for arrays of two or more matched devices only.
       cap_30p_r3 and cap_6p keep dummies at their row ends.
     - Rows area_30p_r3 and area_6p of ``signoff run
       signoff/primitives.toml``.
   * - 45
     - The Monte Carlo rows overrun the simulation budget
     - The two own 40-sample rows at all six corners are 480 of about 640
       runs, about 26 CPU minutes with the rest against 20.
     - medium
     - Each runs its samples at the two corners that bind it, and the step
       limit is 2 ns once a 1 ns run agrees within 1 %.
     - tagcells:part:benches (stage times in the closing notes).
   * - 46
     - The rail-current hand check sits where the trigger draws nothing
     - At vpk 3.3 V the trigger draws 2 pA, so a crowbar term off by a
       factor of 2 passes a hand check made there.
     - medium
     - The hand check is made at tt and vpk 1.5 V.
     - tagcells:part:benches (the current bench's hand test).
   * - 47
     - The hysteresis row held its samples at the typical corner only
     - A row with samples and no corners key runs at tt only, so a trigger
       whose hysteresis falls below 0.3 V in one sample at ff_leak would
       pass.
     - high
     - The locked hysteresis row names all six corners.
     - signoff/demod.limits.toml as locked, and tagcells:part:benches.
   * - 48
     - Shorted dummies' drain junction counted twice by the extraction
     - Magic's extraction gives a dummy whose two terminals share a node the
       whole node's area on top of its terminals' shares. The D node of
       stack_hvn_w2_l0p45_s2 holds 1.874 um2 of junction where 1.520 um2 is
       drawn, and its off current at tt reads +22.6 % against its devices
       without dummies, where a one-off deck with the drawn areas gives
       +7.9 % (a one-off ngspice deck at commit a176d7d, not kept). The
       two drain ends of an odd pair are extracted unequal as
       well (0.414 against 0.338 um2 in pair_lvn_w0p4_l0p13_f1_id).
     - low
     - None in the layout. The off-current row of that stack runs at ff_leak
       only, where channel leakage dominates (+0.6 %), with the reason in
       the row. The locked pending list takes no new 'tool:' row, so the tt
       point is not held.
     - Row ioff_hvn_w2_l0p45_s2 at ff_leak; the tt figure is printed by
       ``signoff sim signoff/primitives.toml ioff_hvn_w2_l0p45_s2``.
   * - 49
     - The 1:8 npn buses see unequal neighbours
     - Every unit of npn_1x8_nx1_cc has equal risers and crossings, but A's
       buses run on the inner tracks and B's on the outer ones, so CB holds
       22.47 fF against 18.57 fF on CA, and CA to BA is 1.22 fF against
       2.40 fF for CB to BB. No row judges a 1:8 pair's wiring.
     - low
     - None yet. delta-V_BE is a DC figure and no wire resistance is
       extracted for an npn13G2, so the rows cannot see it.
     - None; named here as a known weakness.
   * - 50
     - The layout check sees one array of each model in a cell
     - The check takes every device of one model in a cell as one array,
       with rows and columns of equal y and x, and every expected ring must
       enclose every device. That holds for each primitive. In a block
       with two MOS groups side by side on one row, a group that loses the
       dummy at its inner end still shows dummies at both outer ends, and
       the merged row passes.
     - medium
     - None in the primitives. The ring list that the ask_demod layout
       script writes must name the devices of each ring group, and the
       check must judge each group as an array of its own.
     - None yet; named here for the layout of ask_demod (demod:* in
       signoff/pending).
   * - 51
     - The compensated rectifier's sink sees more than its rail
     - With the sink of the threshold-compensated PMOS rectifier gated from
       VDD (candidate pmos_svc_vdd), ANT's -0.3 V trough couples the gate
       node below VSS during the slow pause at vpk 3.3 V, and the sink's
       gate-to-drain voltage reaches 3.69 V at ss_cold_3v6 against the
       3.6 V stress limit (sizing/rectifier.txt).
     - medium
     - The sink is mirrored from a VDD branch (candidate pmos_svc), whose
       largest terminal voltage is 2.84 V (ANT to DET) over every corner
       and crossing. The study refuses a candidate over the stress limit
       of any of its corners.
     - sizing/rectifier.txt and tests rectifier-4.31 to 4.34. The stress
       bench of ask_demod stays pending, tagcells:part:benches.
   * - 52
     - V_IL is set by leakage and by the ramp
     - Once the input falls below V_TH1, M1 and M2 are off and OUT is held
       low by their leakage alone, so M5 lifts OUT in weak inversion. The
       simulated V_IL lies 1.38 to 1.62 times above the square law's at
       the cold corners, and on a 20 us ramp at tt V_IL reads 130 mV below
       its slow-ramp value, which widens the hysteresis that a fast
       triangle reports (sizing/trigger_sim.tcl).
     - medium
     - The trigger's simulation uses 320 ms ramps, on which halving the
       slope moves no threshold by 2 mV. The hand V_IL is kept as the
       paper's equation and its miss is listed. The hysteresis bench must
       choose its slope on the trigger itself (finding 15).
     - sizing/trigger_sim.txt (slope columns), test trigger-10.2 listed
       in tests/misses.txt, and tagcells:part:benches for the bench.
   * - 62
     - Datasheet overstates the stacks
     - On-resistance figures omit wire resistance, and the 16-finger set's
       0.30 um Metal3 buses are rated for 0.350 mA, below the load
       modulator's current.
     - low
     - Datasheet sections 3.4, 6.4 and 16.4 say so.
     - Test write-stack-note.
