# rebar-tagcells

## 1. Design

rebar-tagcells is a library of analog layout primitives for the IHP SG13G2 PDK, written in Magic Tcl. A primitive is built by one call from a parameter dict. The call draws the Magic cell and writes a SPICE subcircuit of the same devices from the dict alone, so the schematic never depends on the drawn layout.

The library is proved on the ASK pause demodulator of a 13.56 MHz ISO 14443 Type A tag front end (100 % ASK, modified Miller), built from library cells only. The demodulator follows "Development of the front end of a passive RFID transceiver in a 500 nm CMOS process" (Grosso et al.), section Demodulator design, subsections Rectifier and envelope detector, Low-pass filter and Schmitt trigger. Its signal path is a rectifier, an RC envelope detector (tau = 0.15 us), an RC ripple filter (10 kOhm, 6 pF), a six-transistor CMOS Schmitt trigger on sg13_hv devices and an output inverter. DOUT is high while the carrier is present and low during a pause. The rest of the front end (antenna limiter, rectifier, 300 Ohm load modulator, npn13G2 bandgap with its LDO, carrier clock extractor with divide-by-16) will be built from the same primitives in the next release.

The primitives are listed in the table below. Each must be signed off at three or more parameter sets, which are listed in cells/primitives.tcl.

| primitive            | kind       | ports                 | state                               |
| -------------------- | ---------- | --------------------- | ----------------------------------- |
| MOS pair             | pair       | DA DB GA GB S B       | built                               |
| guard ring           | ring       | SUB or WELL           | built                               |
| mirror               | mirror     | DIN DOUT S B          | built                               |
| stacked switch       | stack      | D X1..Xn-1 G1..Gn S B | built                               |
| npn13G2 pair         | npn_pair   | CA CB BA BB E         | built, two rows out of reach        |
| rppd resistor string | res_string | A B and taps          | built                               |
| cap_cmim array       | cap_array  | TOP BOT per device    | built                               |
| via strap            | strap      | A B                   | built                               |

The npn13G2 devices are the kit's KLayout PCell, which `make` writes to GDS with KLayout's Python module and Magic reads after `gds readonly true`. The PCell passes the kit's DRC deck, so the kit's device cell in sg13g2_pr.gds is not used, and nothing from the kit is committed. Two delta-V_BE rows of the 1:8 pair, held against the ideal V_T ln 8, are out of reach with the kit's model. They gate like every other row and stand in signoff/pending with their best figures, beside rows that hold delta-V_BE against NF(T) V_T ln 8 with the emission coefficient read from the kit's model file, so the npn13G2 pair is not signed off while they stand (primitive datasheet, section 8).

MOS dummies sit at both row ends, each shorted on the net of the end strip beside it, so that no dummy joins two nets of a cell. An NMOS dict must carry a ptap tie (ring ptap, or ring none, which draws ptap rows above and below the row), because the kit's latch-up rule LU.b flags N+ active with no ptap within 20 um. The library also refuses any MOS row whose farthest diffusion lies more than 20 um from its tie (LU.b, and LU.a for P+ in the N-well), naming W. A dict that breaks a rule leaves no file behind and raises an error naming the key. Every count of a dict has a largest value (primitive datasheet, section 2), a cell name can be built once in a Magic session, and the library draws nothing unless Magic has loaded the kit's technology.

The cap_cmim arrays share one Metal5 bottom plate and bring their top plates out on TopMetal1 through TopVia1 only (MIM.h). Two matched devices are drawn as a cross-quad inside a ring of dummy units, while a single device keeps dummies at its row ends only. The via straps are sized from their current and the kit's current density limits, which the SG13G2 Process Specification gives for 105 C and the library derates to 125 C (primitive datasheet, section 11). Both are the primitives that the demodulator's filter capacitors and supply wiring are built from.

## 2. Tools

The project uses the tools below. The EDA tools and `signoff` come with the machine image in /usr/local/bin. The versions are those printed by each tool on the current image, and the Debian column gives the version that `apt-cache policy` reports from the Debian archive after `apt-get update`.

| tool           | used for                              | version on the image | Debian package, archive | taken from |
| -------------- | ------------------------------------- | -------------------- | ----------------------- | ---------- |
| Magic          | drawing, GDS output, extraction       | 8.3.629              | magic, none             | image      |
| Netgen         | LVS inside signoff                    | 1.5.321              | netgen-lvs, 1.5.133-1.2 | image      |
| KLayout        | kit DRC deck inside signoff           | 0.30.8               | klayout, 0.30.0-1+b1    | image      |
| KLayout Python | npn13G2 PCell GDS, rppd EXTBlock      | 0.30.12              | none                    | image      |
| ngspice        | benches                               | 45                   | ngspice, 44.2+ds-1      | image      |
| xschem         | ask_demod schematic and netlist       | 3.4.7                | xschem, 3.4.4-1         | image      |
| OpenVAF        | Verilog-A model of ask_demod          | OpenVAF-reloaded     | none                    | image      |
| tclsh, tcltest | library, scripts, test suites         | 8.6.16, 2.5.9        | tcl, 8.6.16             | Debian     |
| tcllib         | json and csv packages for own checks  | 2.0                  | tcllib, 2.0+dfsg-4      | Debian     |
| GNU make       | build and check targets               | 4.4.1                | make, 4.4.1-2           | Debian     |
| signoff        | DRC, LVS, extraction, benches, faults | with the image       | none                    | image      |

Magic and OpenVAF are not served by the Debian registry reached here (magic has no candidate, openvaf is unknown), so the image's builds are used. The Debian package named netgen is an unrelated mesh generator, and the LVS tool is packaged as netgen-lvs. Debian's netgen-lvs, ngspice and xschem are older than the image's and are not installed, because /usr/local/bin comes first on PATH and the image's builds would be used anyway. KLayout 0.30.8 is installed on the image as a package built from upstream source, and the Python given by $PYTHON_EXE (/opt/eda/bin/python3) holds the standalone klayout module 0.30.12, which the Makefile uses (python3 when $PYTHON_EXE is not set). Only tcl, tcllib and make are taken from Debian.

The kit is IHP SG13G2 under $PDK_ROOT/ihp-sg13g2. Note that $PDK is sky130A on these machines, so the Makefile exports PDK=ihp-sg13g2 for every rule that draws or simulates. Magic is started with the kit's ihp-sg13g2.magicrc.

## 3. Set-up

Two commands set up and check a fresh clone:

    make
    make check

`make` builds every layout, netlist and GDS of the primitive library into build/ (build/mag, build/spice and build/gds, one file per cell of cells/primitives.tcl). It first writes the kit's npn13G2 PCell cells to build/kit/npn13G2.gds with cells/kit_npn.py, and after Magic has written the GDS, cells/extblock.py adds the EXTBlock over every rppd body that Magic leaves out. It then fails, and removes the views it made, unless every cell has a .mag, a .spice and a GDS that is not empty (cells/check_views.tcl). `make check` runs the tcltest suites, the layout check (check/layout_check.tcl, on Magic's flat extraction of every cell), check/kit_rules.py on every built GDS (the project's own measure of LU.a, LU.b and the wide-line spaces), check/straps.tcl (the current density of every via strap), `signoff run signoff/primitives.toml` and then sizing/offset_check.tcl, which compares each pair's simulated offset sigma and each mirror's simulated ratio sigma in the run's report with its Pelgrom hand value. The demodulator's sign-off run (`signoff run signoff/demod.toml`) joins `make check` when signoff/demod.toml exists. A failing step stops the target with a non-zero exit.

More targets are given in the following table. `make crossings`, `make rectifier-study`, `make trigger-sim`, `make pictures` and `make datasheet` are not part of `make check`.

| target                 | action |
| ---------------------- | --- |
| `make test`            | builds the library, then runs tests/all.tcl, which ends with "N passed, N failed" |
| `make layout-check`    | builds the library, then checks the rings, end dummies and centroids of every cell |
| `make strap-check`     | builds the library, then checks every via strap's current density (check/straps.tcl) |
| `make kit-rules`       | builds the library, then measures LU.a, LU.b and the wide-line spaces of every GDS |
| `make crossings`       | builds the library, then runs the shortest benches at the crossing corners (below) |
| `make rectifier-study` | simulates the rectifier candidates into the detector and filter, then writes sizing/rectifier.txt and sizing/window.txt |
| `make trigger-sim`     | sizes the Schmitt trigger (sizing/trigger.txt), then simulates it at every corner and crossing (sizing/trigger_sim.txt); it writes the table and then fails while a simulated threshold misses its hand value (the listed V_IL miss) |
| `make sizing-report`   | writes doc/sizing.md from the sizing scripts and their committed tables |
| `make pictures`        | builds the library, writes its unit boxes with the layout check, then draws doc/pictures with doc/pictures.py |
| `make datasheet`       | runs kit-rules, strap-check and the primitives' sign-off, then writes the datasheet's figures (doc/datasheet.py) |
| `make clean`           | removes build/ |

Everything under build/ is made from source and is never committed.

The demodulator is sized from its input back to its output (sizing report, doc/sizing.md). `make rectifier-study` simulates the rectifier candidates with kit devices at the corners and crossings and chooses the rectifier and the detector's R and C split, and its window file sets the bounds of the trigger's thresholds. sizing/trigger.tcl then sizes M1 to M6 from the kit fit (sizing/kit_fit.txt), and sizing/trigger_sim.tcl simulates them. The tables that these write are committed, each naming the commit of its run, and the tests hold doc/sizing.md to a fresh report and the trigger's simulated thresholds to the hand values.

`make crossings` runs outside CI and is not part of `make check`. It writes build/crossings/crossings.toml, which includes signoff/primitives.toml and adds the seven crossing corners (Primitives at the crossing corners, section 1), and runs `signoff sim` on the shortest bench of every simulated primitive once for each crossing, with the mismatch rows at their 40 samples. It then writes doc/crossings.md from the runs and fails when a row misses at a crossing without a row in signoff/pending. The tree must be committed first, so that the document names the commit of its runs.

## 4. Sign-off

The last line of `signoff run` decides the result. Only SIGNOFF PASS is signed off. SIGNOFF OPEN exits 0 and means that every failing item is listed in signoff/pending, one row each with its reason. SIGNOFF FAIL and SIGNOFF ERROR fail `make check`. The run writes build/signoff/NAME/report.json with the verdict, the figures and every item.

signoff/pending starts as the locked list and is only narrowed. Parts, cells and faults that are not built yet are rows under the key tagcells. Once a configuration such as signoff/primitives.toml exists, its rows must name single failing items. A row with '*' for it, the locked bare row NAME:* included, is refused by .ci/pending_guard.tcl, which .ci/run calls. .ci/run installs what it uses, runs `make check` and prints signoff/pending.

Every finding of the design review is listed in doc/design_review.rst with its failing case, severity, fix and the test or run that covers it. The primitive library's datasheet, with the figures of a named run, is doc/primitives.md.
