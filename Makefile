# ============================================================================
# Makefile: anamix simulations, tests and sign-off
# ============================================================================
PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIG  := signoff/anamix.toml
CORNER  ?= tt

.PHONY: all setup gmid port-table port-table-built mix test pytest signoff gds layout-png sweep clean \
        model production-trim im3-slope window-sweep model-yield plots drift-split \
        commutation-split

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

model: gds
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

production-trim: gds
	$(SIGNOFF) sim $(CONFIG) production_trim --corner tt,ss_hot,ff_cold --out build/signoff/trim_corners
	$(SIGNOFF) sim $(CONFIG) production_trim --corner tt,ss_hot --samples 10 --out build/signoff/trim_samples
	$(PYTHON) tools/production_trim.py --corners build/signoff/trim_corners --samples build/signoff/trim_samples --out doc/production_trim.csv

model-yield: gds
	$(SIGNOFF) sim $(CONFIG) model_yield --corner tt --samples 10 -j 4 --out build/signoff/yield_tt
	$(SIGNOFF) sim $(CONFIG) model_yield --corner ss_hot --samples 10 -j 4 --out build/signoff/yield_ss_hot
	$(SIGNOFF) sim $(CONFIG) model_yield --corner ff_cold --samples 10 -j 4 --out build/signoff/yield_ff_cold
	$(PYTHON) tools/model_yield.py \
		--gain build/signoff/yield_tt/spec/model_yield build/signoff/yield_ss_hot/spec/model_yield \
		       build/signoff/yield_ff_cold/spec/model_yield \
		--isolation build/signoff/yield_tt/spec/model_yield --out doc/model_yield.csv

im3-slope: gds
	$(SIGNOFF) sim $(CONFIG) im3_slope --corner tt,ff_cold,ss_cold

drift-split: gds
	$(SIGNOFF) sim $(CONFIG) drift_split --corner tt,ss_hot,ff_cold -j 2 --out build/signoff/drift_split
	$(SIGNOFF) sim signoff/crossings.toml drift_split --corner ss_hv_cold_lr,ff_lv_hot_hr -j 2 \
		--out build/signoff/drift_split_crossings
	$(PYTHON) tools/drift_split.py build/signoff/drift_split/spec/drift_split \
		build/signoff/drift_split_crossings/spec/drift_split --out doc/drift_split.csv

commutation-split: gds
	$(SIGNOFF) sim $(CONFIG) commutation_split --corner ff_cold,ss_hot -j 2 --out build/signoff/commutation_split
	$(SIGNOFF) sim signoff/crossings.toml commutation_split --corner ff_lv_hot_hr \
		--out build/signoff/commutation_split_crossings

window-sweep: gds
	$(SIGNOFF) sim $(CONFIG) window_sweep --corner tt,ss_hot,ff_cold -j 2 --out build/signoff/window_sweep

plots: window-sweep
	$(SIGNOFF) sim $(CONFIG) s11 if_bandwidth -j 2 --out build/signoff/plots
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss_hot,ss_cold,ff_cold -j 4 --out build/signoff/model_sweep
	$(PYTHON) tools/plots.py window build/signoff/window_sweep/spec/window_sweep doc/gain_window.png
	$(PYTHON) tools/plots.py s11 build/signoff/plots/spec/s11 doc/s11.png --model build/signoff/model_sweep/spec/model
	$(PYTHON) tools/plots.py if build/signoff/plots/spec/if_bandwidth doc/if_response.png --model build/signoff/model_sweep/spec/model
	$(PYTHON) tools/plots.py code build/signoff/model_sweep/spec/model doc/gain_code.png

clean:
	rm -rf build

port-table:
	$(PYTHON) tools/port_table.py --out anamix/port_factor_tt.csv

# rebuilt for sign-off, which compares it with the committed table
port-table-built:
	mkdir -p build
	$(PYTHON) tools/port_table.py --out build/port_factor_tt.csv
