# ----------------------------------------------------------------------
#  Makefile                orthocheck cells, views and sign-off
# ----------------------------------------------------------------------

CELLS    := oc_clkinv_1 oc_dlatp_1
CORNERS  := typ_1p20V_25C slow_1p08V_125C
CONFIG   := signoff/central.toml

MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH    := tclsh
PYTHON   ?= $(PYTHON_EXE)
VENV     := build/venv
PYTEST   := $(VENV)/bin/python -m pytest

LAYOUT_LIB := $(wildcard layout/lib/*.tcl) spec/template.tcl tech/rules.tcl
CHAR_SRC   := char/char.tcl $(wildcard char/lib/*.tcl)

ORTHOCHECK := bin/orthocheck
DECKS      := abutment pin_access lvs_extras
DECK_SRC   := $(wildcard decks/lib/*.rb) decks/template.json decks/roles.tcl bin/orthocheck tech/rules.tcl
KIT_CDL    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
KIT_GDS    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
KIT_LEF    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
TRACKS     := $(FLOW_HOME)/platforms/ihp-sg13g2/make_tracks.tcl
CASE_DIR   := build/cases/abutment
CASE_CELLS := oc_abut_ndiff oc_abut_pdiff oc_abut_pdiff_near
PIN_CASES  := build/cases/pin_access

BUILT_MAG  := $(CELLS:%=build/mag/%.mag)
BUILT_LEF  := $(CELLS:%=build/lef/%.lef)
BUILT_LIB  := $(foreach corner,$(CORNERS),$(CELLS:%=build/lib/$(corner)/%.lib))
EXTRACTED  := $(CELLS:%=build/extracted/%.spice)

.PHONY: all views reports built cases decks slack interpolation block block-tests unit test signoff budget release-check release clean \
        abut-fault-build abut-fault-check latch-fault-build latch-fault-check
.DELETE_ON_ERROR:
.SECONDARY:

# ----------------------------------------------------------------------
#  Main job: every view from source, into the committed folders
# ----------------------------------------------------------------------

all: views reports

views: $(CELLS:%=mag/%.mag) $(CELLS:%=lef/%.lef) \
       $(foreach corner,$(CORNERS),$(CELLS:%=lib/$(corner)/%.lib)) \
       $(CELLS:%=verilog/%.v)

mag/%.mag: build/mag/%.mag
	cp $< $@

lef/%.lef: build/lef/%.lef
	cp $< $@

lib/%.lib: build/lib/%.lib
	@mkdir -p $(dir $@)
	cp $< $@

verilog/%.v: lib/typ_1p20V_25C/%.lib verilog/annotate.tcl
	$(TCLSH) verilog/annotate.tcl $< $@

reports: $(DECKS:%=reports/%.txt) reports/pin_access_router.txt reports/block_pin_access.txt reports/slack.txt \
         reports/interpolation.txt

reports/%.txt: build/reports/%.txt
	@mkdir -p $(dir $@)
	cp $< $@

decks/template.json: spec/template.tcl spec/export_template.tcl
	$(TCLSH) spec/export_template.tcl $@

# ----------------------------------------------------------------------
#  Built views
# ----------------------------------------------------------------------

built: $(BUILT_MAG) $(BUILT_LEF) $(BUILT_LIB)

build/mag/%.mag: layout/%.tcl $(LAYOUT_LIB)
	OC_CELL=$* OC_MAG_DIR=build/mag $(MAGIC) layout/build.tcl > build/mag.$*.log 2>&1 \
	    || { cat build/mag.$*.log; exit 1; }

build/lef/%.lef build/gds/%.gds: build/mag/%.mag layout/views.tcl
	OC_CELL=$* OC_MAG_DIR=build/mag OC_OUT_DIR=build $(MAGIC) layout/views.tcl > build/views.$*.log 2>&1 \
	    || { cat build/views.$*.log; exit 1; }

# signoff extract reads the committed layout, as signoff run does
build/extracted/%.spice: mag/%.mag cdl/%.cdl $(CONFIG)
	signoff extract $(CONFIG) $*

define corner_rule
build/lib/$(1)/%.lib: build/extracted/%.spice build/lef/%.lef char/cells/%.tcl $(CHAR_SRC)
	$(TCLSH) char/char.tcl -lef build/lef $$* $(1)
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_rule,$(corner))))

# ----------------------------------------------------------------------
#  Tables between index points: each built Liberty against runs at the
#  midpoints of its index values, the delay and slew tables from a
#  characterisation there, the searched tables from two probes a point
# ----------------------------------------------------------------------

BETWEEN  := build/between
VARIANTS := rows columns centres
BETWEEN_SRC := char/between.tcl char/lib/libread.tcl char/cells/%.tcl $(CHAR_SRC)
BETWEEN_LIBS = $(foreach variant,$(VARIANTS),$(BETWEEN)/$(1)/$(variant)/lib/$(1)/$(2).lib)
BETWEEN_PROBES = $(foreach variant,$(VARIANTS),$(BETWEEN)/$(1)/$(variant)/$(2).probe.txt)

# Exit 1 of a probe means a point beyond the limit
define between_rule
$(BETWEEN)/$(1)/$(2)/%.tcl: build/lib/$(1)/%.lib char/between.tcl char/lib/libread.tcl
	@mkdir -p $$(dir $$@)
	$(TCLSH) char/between.tcl grid $$< $(2) > $$@

$(BETWEEN)/$(1)/$(2)/lib/$(1)/%.lib: $(BETWEEN)/$(1)/$(2)/%.tcl build/extracted/%.spice build/lef/%.lef $(BETWEEN_SRC)
	$(TCLSH) char/char.tcl -grid $$< -searches 0 -lef build/lef -out $(BETWEEN)/$(1)/$(2) $$* $(1) \
	    > $(BETWEEN)/$(1)/$(2)/$$*.log 2>&1 || { cat $(BETWEEN)/$(1)/$(2)/$$*.log; exit 1; }

$(BETWEEN)/$(1)/$(2)/%.probe.txt: build/lib/$(1)/%.lib build/extracted/%.spice $(BETWEEN_SRC)
	@mkdir -p $$(dir $$@)
	$(TCLSH) char/between.tcl probe -out $(BETWEEN)/$(1)/$(2)/$$* $$< $(2) $$* $(1) > $$@.body \
	    || { cat $$@.body; rm -f $$@.body; exit 1; }
	mv $$@.body $$@
endef
$(foreach corner,$(CORNERS),$(foreach variant,$(VARIANTS),$(eval $(call between_rule,$(corner),$(variant)))))

# Exit 1 of the comparison means a point beyond the limit
define between_report
$(BETWEEN)/$(1)/%.txt: build/lib/$(1)/%.lib $$(call BETWEEN_LIBS,$(1),%) $$(call BETWEEN_PROBES,$(1),%) \
                       char/between.tcl char/lib/libread.tcl
	$(TCLSH) char/between.tcl compare $$< $$(call BETWEEN_LIBS,$(1),$$*) > $$@.body \
	    || { cat $$@.body; rm -f $$@.body; exit 1; }
	{ echo "# $$* at $(1)"; cat $$@.body $$(call BETWEEN_PROBES,$(1),$$*); } > $$@
	rm -f $$@.body
endef
$(foreach corner,$(CORNERS),$(eval $(call between_report,$(corner))))

BETWEEN_REPORTS := $(foreach corner,$(CORNERS),$(CELLS:%=$(BETWEEN)/$(corner)/%.txt))

build/reports/interpolation.txt: $(BETWEEN_REPORTS)
	@mkdir -p $(dir $@)
	{ echo "# reports/interpolation.txt: written by char/between.tcl on the Liberty of build/lib (make reports)"; \
	  cat $^; } > $@

# The committed report must be the one this run wrote
interpolation: build/reports/interpolation.txt
	diff -u reports/interpolation.txt build/reports/interpolation.txt

$(BUILT_MAG) $(BUILT_LEF): | build
build:
	mkdir -p build/mag build/lef

# ----------------------------------------------------------------------
#  Decks: the project's cells must be clean, the kit's are reported
# ----------------------------------------------------------------------

# Exit 1 means findings, which the kit's cells have; exit 2 means that
# the deck could not judge.
build/reports/%.txt: decks/%.drc $(DECK_SRC) $(KIT_GDS) $(KIT_LEF) $(TRACKS)
	@mkdir -p $(dir $@)
	$(ORTHOCHECK) -out build/decks/kit $* $(KIT_GDS) > $@.body; \
	    status=$$?; if [ $$status -gt 1 ]; then rm -f $@.body; exit 1; fi
	{ echo "# reports/$*.txt: written by bin/orthocheck $* on the kit's cells (make reports)"; \
	  cat $@.body; } > $@
	rm -f $@.body

build/reports/lvs_extras.txt: decks/lvs_extras.lvs $(DECK_SRC) $(KIT_GDS) $(KIT_CDL)
	@mkdir -p $(dir $@)
	$(ORTHOCHECK) -out build/decks/kit lvs_extras $(KIT_GDS) > $@.body; \
	    status=$$?; if [ $$status -gt 1 ]; then rm -f $@.body; exit 1; fi
	{ echo "# reports/lvs_extras.txt: written by bin/orthocheck lvs_extras on the kit's cells (make reports)"; \
	  cat $@.body; } > $@
	rm -f $@.body

# Second method of the pin-access deck: OpenROAD's pin access on every
# kit cell, set against the deck's report
build/reports/pin_access_router.txt: build/reports/pin_access.txt tests/cases/pin_access/kit_router.py \
                                     block/compare_access.py block/make_tracks.tcl $(KIT_LEF)
	$(PYTHON) tests/cases/pin_access/kit_router.py $< $@.body build/pin_access_router
	{ echo "# reports/pin_access_router.txt: written by tests/cases/pin_access/kit_router.py (make reports)"; \
	  cat $@.body; } > $@
	rm -f $@.body

# A label on Metal1 without its pin shape reads as an inner net's name, so
# the pins that the pin-access deck judged must be the LEF's signal pins.
decks: $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/lef/%.lef) $(CELLS:%=cdl/%.cdl) $(DECKS:%=build/reports/%.txt) \
       build/reports/pin_access_router.txt
	@mkdir -p build/decks/cells
	for deck in $(DECKS); do \
	    $(ORTHOCHECK) -out build/decks/cells $$deck $(CELLS:%=build/gds/%.gds) > build/decks/cells/$$deck.txt \
	        || { cat build/decks/cells/$$deck.txt; exit 1; }; \
	    cat build/decks/cells/$$deck.txt; \
	    diff -u reports/$$deck.txt build/reports/$$deck.txt || exit 1; \
	done
	diff -u reports/pin_access_router.txt build/reports/pin_access_router.txt
	for cell in $(CELLS); do \
	    lef=$$(awk '$$1 == "PIN" && $$2 != "VDD" && $$2 != "VSS" { print $$2 }' build/lef/$$cell.lef | sort | tr '\n' ' '); \
	    judged=$$(awk -v cell=$$cell '$$1 == "pin" && $$2 == cell { print $$3 }' build/decks/cells/pin_access.txt | sort | tr '\n' ' '); \
	    [ -n "$$lef" ] && [ "$$lef" = "$$judged" ] \
	        || { echo "decks: $$cell: the pin-access deck judged pins '$$judged', the LEF has '$$lef'"; exit 1; }; \
	done

# ----------------------------------------------------------------------
#  Compaction slack: the project's and the kit's cells in one run
# ----------------------------------------------------------------------

SLACK_SRC := qa/slack/graph.tcl qa/slack/shapes.py qa/reference/longest.py bin/orthocheck tech/rules.tcl \
             decks/template.json

build/reports/slack.txt: $(SLACK_SRC) $(CELLS:%=build/gds/%.gds) $(KIT_GDS) $(VENV)/bin/python
	@mkdir -p $(dir $@)
	$(ORTHOCHECK) -out build slack $(CELLS:%=build/gds/%.gds) $(KIT_GDS) > $@.body \
	    || { cat $@.body; rm -f $@.body; exit 1; }
	{ echo "# reports/slack.txt: written by bin/orthocheck slack on the project's and the kit's cells (make reports)"; \
	  cat $@.body; } > $@
	rm -f $@.body

# The committed report must be the one this run wrote
slack: build/reports/slack.txt
	diff -u reports/slack.txt build/reports/slack.txt

# ----------------------------------------------------------------------
#  Deck cases
# ----------------------------------------------------------------------

cases: $(CASE_DIR)/cases.gds $(CASE_CELLS:%=$(CASE_DIR)/gds/%.gds) $(PIN_CASES)/cases.gds

$(CASE_DIR)/cases.gds: tests/cases/abutment/write_cases.py decks/template.json
	$(PYTHON) tests/cases/abutment/write_cases.py -o $@

$(PIN_CASES)/cases.gds: tests/cases/pin_access/write_pin_cases.py tests/cases/abutment/write_cases.py decks/template.json
	$(PYTHON) tests/cases/pin_access/write_pin_cases.py -o $@

# Case cells drawn with the product's layout procedures
$(CASE_DIR)/mag/%.mag: tests/cases/abutment/%.tcl $(LAYOUT_LIB)
	@mkdir -p $(dir $@)
	OC_CELL=$* OC_LAYOUT_DIR=tests/cases/abutment OC_MAG_DIR=$(CASE_DIR)/mag $(MAGIC) layout/build.tcl \
	    > $(CASE_DIR)/mag.$*.log 2>&1 || { cat $(CASE_DIR)/mag.$*.log; exit 1; }

$(CASE_DIR)/gds/%.gds: $(CASE_DIR)/mag/%.mag layout/views.tcl
	OC_CELL=$* OC_MAG_DIR=$(CASE_DIR)/mag OC_OUT_DIR=$(CASE_DIR) $(MAGIC) layout/views.tcl \
	    > $(CASE_DIR)/views.$*.log 2>&1 || { cat $(CASE_DIR)/views.$*.log; exit 1; }

# Fault abut_diff_1dbu. The build keeps the clean GDS, rebuilds from the
# patched script and fails when Magic drew the same GDS again, so that a
# move snapped away by Magic's grid never counts as caught.
abut-fault-build:
	cp $(CASE_DIR)/gds/oc_abut_ndiff.gds $(CASE_DIR)/oc_abut_ndiff.clean.gds
	$(MAKE) --no-print-directory $(CASE_DIR)/gds/oc_abut_ndiff.gds
	$(PYTHON) tests/faults/moved.py $(CASE_DIR)/oc_abut_ndiff.clean.gds $(CASE_DIR)/gds/oc_abut_ndiff.gds

abut-fault-check: $(CASE_DIR)/gds/oc_abut_ndiff.gds
	$(ORTHOCHECK) -out $(CASE_DIR)/decks abutment $<

# Latch faults: the patched script builds into a folder of its own, and
# the LVS-extras deck judges it against the unchanged CDL
LATCH_FAULT := build/faults/oc_dlatp_1

$(LATCH_FAULT)/gds/oc_dlatp_1.gds: layout/oc_dlatp_1.tcl $(LAYOUT_LIB) layout/views.tcl
	rm -rf $(LATCH_FAULT)
	mkdir -p $(LATCH_FAULT)/mag
	OC_CELL=oc_dlatp_1 OC_MAG_DIR=$(LATCH_FAULT)/mag $(MAGIC) layout/build.tcl > $(LATCH_FAULT)/mag.log 2>&1 \
	    || { cat $(LATCH_FAULT)/mag.log; exit 1; }
	OC_CELL=oc_dlatp_1 OC_MAG_DIR=$(LATCH_FAULT)/mag OC_OUT_DIR=$(LATCH_FAULT) $(MAGIC) layout/views.tcl \
	    > $(LATCH_FAULT)/views.log 2>&1 || { cat $(LATCH_FAULT)/views.log; exit 1; }

latch-fault-build:
	rm -rf $(LATCH_FAULT)
	$(MAKE) --no-print-directory $(LATCH_FAULT)/gds/oc_dlatp_1.gds

latch-fault-check: $(LATCH_FAULT)/gds/oc_dlatp_1.gds
	$(ORTHOCHECK) -out $(LATCH_FAULT)/decks lvs_extras $(LATCH_FAULT)/gds/oc_dlatp_1.gds

# ----------------------------------------------------------------------
#  Central block: OpenROAD-flow-scripts on ihp-sg13g2
# ----------------------------------------------------------------------

# The platform sets the map files with a plain =, so they and the tracks
# go on the flow's command line. GDS comes from the committed layout.
# The machine has two cores, whatever nproc reports.
BLOCK         := central
BLOCK_WORK    := build/block/$(BLOCK)
BLOCK_RESULTS := $(BLOCK_WORK)/results/ihp-sg13g2/$(BLOCK)/base
BLOCK_LOGS    := $(BLOCK_WORK)/logs/ihp-sg13g2/$(BLOCK)/base
BLOCK_GDS     := $(CELLS:%=build/block/gds/%.gds)
CORES         := 2
OPENROAD      := openroad -no_init -no_splash -exit

FLOW := $(MAKE) --no-print-directory -C $(FLOW_HOME) \
        DESIGN_CONFIG=$(CURDIR)/block/$(BLOCK)/config.mk \
        WORK_HOME=$(CURDIR)/$(BLOCK_WORK) \
        MAKE_TRACKS=$(CURDIR)/block/make_tracks.tcl \
        LATCH_MAP_FILE=$(CURDIR)/block/cells_latch.v \
        CLKGATE_MAP_FILE=$(CURDIR)/block/cells_clkgate.v \
        NUM_CORES=$(CORES)

build/block/gds/%.gds: $(CURDIR)/mag/%.mag layout/views.tcl
	@mkdir -p build/block
	OC_CELL=$* OC_MAG_DIR=mag OC_OUT_DIR=build/block $(MAGIC) layout/views.tcl > build/block/views.$*.log 2>&1 \
	    || { cat build/block/views.$*.log; exit 1; }

# Legal Via1 centres of the pin-access deck, for the second method
build/block/positions.txt: $(BLOCK_GDS) decks/pin_access.drc $(DECK_SRC) $(KIT_LEF) $(TRACKS)
	$(ORTHOCHECK) -out build/block/decks -positions $@ pin_access $(BLOCK_GDS) > build/block/decks.txt \
	    || { cat build/block/decks.txt; exit 1; }

# Both logs hold a pin-access run: global routing's and detailed routing's
block: $(BLOCK_GDS) build/block/positions.txt
	$(FLOW) synth
	$(PYTHON) block/check_cells.py $(CONFIG) $(BLOCK_RESULTS)/1_2_yosys.v
	$(FLOW) finish
	$(OPENROAD) -python block/check_grid.py $(CONFIG) $(BLOCK_RESULTS)/6_final.odb \
	    $(BLOCK_LOGS)/5_1_grt.log $(BLOCK_LOGS)/5_2_route.log
	@mkdir -p build/reports
	$(OPENROAD) -python block/compare_access.py $(CONFIG) $(BLOCK_RESULTS)/6_final.odb build/block/positions.txt \
	    build/block/pin_access.body
	{ echo "# reports/block_pin_access.txt: written by block/compare_access.py on the central block (make block)"; \
	  cat build/block/pin_access.body; } > build/reports/block_pin_access.txt

build/reports/block_pin_access.txt: block ;

# The committed report must be the one this run wrote
block-tests: $(VENV)/bin/python
	diff -u reports/block_pin_access.txt build/reports/block_pin_access.txt
	PYTHONDONTWRITEBYTECODE=1 $(PYTEST) -q tests/block

# ----------------------------------------------------------------------
#  Tests and sign-off
# ----------------------------------------------------------------------

# The venv sees the system's packages, for the klayout module
$(VENV)/bin/python: requirements.txt
	test -n "$(PYTHON)" || { echo "PYTHON_EXE is not set"; exit 1; }
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

unit: $(VENV)/bin/python
	$(TCLSH) tests/all.tcl
	PYTHONDONTWRITEBYTECODE=1 $(PYTEST) -q --ignore=tests/block tests

test: unit
	$(MAKE) -j2 built
	$(MAKE) -j2 interpolation
	$(MAKE) decks
	$(MAKE) slack
	$(MAKE) block
	$(MAKE) block-tests
	$(MAKE) signoff

# The fault abut_diff_1dbu starts from the clean case cell's GDS
signoff: $(CASE_DIR)/gds/oc_abut_ndiff.gds
	signoff run $(CONFIG)

# Run times on two cores, for doc/budget.rst
budget: $(EXTRACTED)
	signoff extract $(CONFIG) sg13g2_dlhq_1
	taskset -c 0,1 $(TCLSH) char/budget.tcl

# No release while any row is pending, of any configuration
PENDING := signoff/pending

release-check:
	@rows=$$(grep -cv '^[[:space:]]*\(#.*\)\?$$' $(PENDING)) || true; \
	if [ ! -r $(PENDING) ]; then echo "release: $(PENDING): file missing"; exit 1; fi; \
	if [ "$$rows" -ne 0 ]; then echo "release: $(PENDING) holds $$rows rows"; exit 1; fi

release: release-check
	signoff run $(CONFIG) --release

clean:
	rm -rf build/mag build/lef build/gds build/lib build/char build/extracted build/signoff \
	    build/decks build/reports build/cases build/block
