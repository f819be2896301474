# ----------------------------------------------------------------------
#  Makefile                orthocheck cells, views and sign-off
# ----------------------------------------------------------------------

CELLS    := oc_clkinv_1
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

BUILT_MAG  := $(CELLS:%=build/mag/%.mag)
BUILT_LEF  := $(CELLS:%=build/lef/%.lef)
BUILT_LIB  := $(foreach corner,$(CORNERS),$(CELLS:%=build/lib/$(corner)/%.lib))
EXTRACTED  := $(CELLS:%=build/extracted/%.spice)

.PHONY: all views built unit test signoff budget release-check release clean
.DELETE_ON_ERROR:
.SECONDARY:

# ----------------------------------------------------------------------
#  Main job: every view from source, into the committed folders
# ----------------------------------------------------------------------

all: views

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

# ----------------------------------------------------------------------
#  Built views
# ----------------------------------------------------------------------

built: $(BUILT_MAG) $(BUILT_LEF) $(BUILT_LIB)

build/mag/%.mag: layout/%.tcl $(LAYOUT_LIB)
	OC_CELL=$* OC_MAG_DIR=build/mag $(MAGIC) layout/build.tcl > build/mag.$*.log 2>&1 \
	    || { cat build/mag.$*.log; exit 1; }

build/lef/%.lef: build/mag/%.mag layout/views.tcl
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

$(BUILT_MAG) $(BUILT_LEF): | build
build:
	mkdir -p build/mag build/lef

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
	PYTHONDONTWRITEBYTECODE=1 $(PYTEST) -q tests

test: unit
	$(MAKE) -j2 built
	$(MAKE) signoff

signoff:
	signoff run $(CONFIG)

# Run times on two cores, for doc/budget.rst
budget: build/extracted/oc_clkinv_1.spice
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
	rm -rf build/mag build/lef build/gds build/lib build/char build/extracted build/signoff
