# ==============================================================================
# Makefile   Build, test and sign off rebar-tagcells
# ==============================================================================

export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH   := tclsh
PYTHON  := $(or $(PYTHON_EXE),python3)

LIBRARY   := $(wildcard lib/tagcells/*.tcl) lib/tagcells/current_limits.txt
STAMP     := build/primitives.stamp
EXT_STAMP := build/ext.stamp

.PHONY: all test check clean signoff-primitives offset-check strap-check kit-rules layout-check crossings \
        rectifier-study trigger-sim sizing-report

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

all: $(STAMP)

# The npn13G2 devices come from the kit's KLayout PCell, and Magic leaves
# EXTBlock off every rppd body, so KLayout adds it to the written GDS. A
# failed step removes every view, so that no partial library is signed off,
# and every listed cell must end with a .mag, a .spice and a GDS that is not
# empty.
DROP_VIEWS := rm -rf build/mag build/spice build/gds

$(STAMP): $(LIBRARY) cells/primitives.tcl cells/build.tcl cells/check_views.tcl cells/kit_npn.py cells/extblock.py
	rm -rf $@ build/mag build/spice build/gds build/kit
	mkdir -p build/kit
	$(PYTHON) cells/kit_npn.py build/kit/npn13G2.gds > build/kit.log 2>&1 || { tail -20 build/kit.log; exit 1; }
	$(MAGIC) cells/build.tcl > build/primitives.log 2>&1 || { tail -20 build/primitives.log; $(DROP_VIEWS); exit 1; }
	grep -q '^tagcells: built' build/primitives.log || { tail -20 build/primitives.log; $(DROP_VIEWS); exit 1; }
	$(PYTHON) cells/extblock.py build/gds/*.gds > build/extblock.log 2>&1 || { tail -20 build/extblock.log; $(DROP_VIEWS); exit 1; }
	$(TCLSH) cells/check_views.tcl || { $(DROP_VIEWS); exit 1; }
	touch $@

# Flat extraction of every cell into build/ext, read by the layout check
$(EXT_STAMP): $(STAMP) check/extract.tcl cells/cell_list.tcl
	rm -rf $@ build/ext
	$(MAGIC) check/extract.tcl > build/extract.log 2>&1 || { tail -20 build/extract.log; rm -rf build/ext; exit 1; }
	grep -q '^extract: [0-9]* cells extracted' build/extract.log || { tail -20 build/extract.log; rm -rf build/ext; exit 1; }
	touch $@

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: $(STAMP)
	$(TCLSH) tests/all.tcl

signoff-primitives: $(STAMP)
	signoff run signoff/primitives.toml

offset-check:
	$(TCLSH) sizing/offset_check.tcl

# Guard rings, end dummies and centroids of every cell
layout-check: $(EXT_STAMP)
	$(TCLSH) check/layout_check.tcl

# The output is kept in build/straps.txt for the datasheet
strap-check: $(STAMP)
	PYTHON_EXE=$(PYTHON) $(TCLSH) check/straps.tcl > build/straps.txt 2>&1; \
	status=$$?; cat build/straps.txt; exit $$status

# LU.a, LU.b and the wide-line spaces measured on every built GDS; the
# table is kept in build/kit_rules.txt for the datasheet
kit-rules: $(STAMP)
	$(PYTHON) check/kit_rules.py build/gds/*.gds > build/kit_rules.txt 2>&1; \
	status=$$?; cat build/kit_rules.txt; exit $$status

# The shortest bench of every simulated primitive at the crossing corners,
# about 9 minutes with two ngspice runs at once; not part of check
crossings: $(STAMP)
	$(TCLSH) cells/crossings.tcl

# Rectifier candidates into the detector and the ripple filter, which
# writes sizing/rectifier.txt and sizing/window.txt; about 4 minutes with
# three ngspice runs at once, not part of check
rectifier-study:
	$(TCLSH) sizing/rectifier.tcl -jobs 3

# The hand-sized trigger at schematic level at every corner and crossing,
# which writes sizing/trigger_sim.txt; about a minute, not part of check
trigger-sim:
	$(TCLSH) sizing/trigger.tcl
	$(TCLSH) sizing/trigger_sim.tcl

# doc/sizing.md from the sizing scripts and their committed tables; the
# tests fail when the committed report differs from a fresh one
sizing-report:
	$(TCLSH) sizing/report.tcl

check:
	$(MAKE) test
	$(MAKE) layout-check
	$(MAKE) kit-rules
	$(MAKE) strap-check
	$(MAKE) signoff-primitives
	$(MAKE) offset-check

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

.PHONY: pictures datasheet

PICTURES := pair_hvn_w2_l1_f4_cc mirror_hvp_w1_l1_f2x8_cc stack_hvn_w1_l0p45_s4_f2 \
            ring_hvntap_8x5 npn_1x8_nx1_cc res_5k_w2_f4 cap_2x2p_cc strap_m1m3_1ma

# The layout check writes the name and box of every unit into build/units,
# which the pictures are labelled from
pictures: $(EXT_STAMP)
	$(TCLSH) check/layout_check.tcl -units build/units $(PICTURES)
	mkdir -p doc/pictures
	$(PYTHON) doc/pictures.py --units build/units doc/pictures $(PICTURES:%=build/gds/%.gds)

# The figures must name the commit that they were made at, so the run is
# refused while a tracked file other than the datasheet differs from it.
datasheet: $(STAMP)
	git diff --quiet HEAD -- . ':(exclude)doc/primitives.md' ':(exclude)doc/pictures' || { echo "datasheet: commit every change but the datasheet first"; exit 1; }
	$(MAKE) kit-rules > /dev/null
	$(MAKE) strap-check > /dev/null
	$(MAKE) signoff-primitives
	$(PYTHON) doc/datasheet.py --commit $$(git rev-parse --short HEAD)
