# ============================================================================
# Makefile: anamix simulations, tests and sign-off
# ============================================================================
PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIG  := signoff/anamix.toml
CORNER  ?= tt

.PHONY: all setup gmid port-table port-table-built mix test pytest signoff gds layout-png sweep clean

all: test

# ----------------------------------------------------------------------------
# set-up and generated tables
# ----------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

gmid:
	$(PYTHON) tools/gmid.py --out doc/gmid_tt.csv

# ----------------------------------------------------------------------------
# layout
# ----------------------------------------------------------------------------
gds:
	$(PYTHON) cells/layout/mixer_core.py --out build/gds/mixer_core.gds

layout-png: gds
	$(KLAYOUT_PYTHON) tools/layout_png.py build/gds/mixer_core.gds doc/mixer_core_layout.png

# ----------------------------------------------------------------------------
# main job: the mix bench at one corner
# ----------------------------------------------------------------------------
mix: gds
	$(SIGNOFF) sim $(CONFIG) mix --corner $(CORNER)

# ----------------------------------------------------------------------------
# tests and sign-off
# ----------------------------------------------------------------------------
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: gds port-table-built
	@echo "== signoff/pending: rows not yet met and parts not yet built"
	@sed -e '/^#/d' -e '/^$$/d' signoff/pending
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	    echo "== $$config"; \
	    $(SIGNOFF) run $$config -j $$(nproc) || exit 1; \
	done

# ----------------------------------------------------------------------------
# design runs outside CI (results in doc/design_notes.rst)
# ----------------------------------------------------------------------------
sweep: gds
	$(SIGNOFF) sim $(CONFIG) code_sweep --corner $(CORNER)

clean:
	rm -rf build

port-table:
	$(PYTHON) tools/port_table.py --out anamix/port_factor_tt.csv

# rebuilt for sign-off, which compares it with the committed table
port-table-built:
	mkdir -p build
	$(PYTHON) tools/port_table.py --out build/port_factor_tt.csv
