# ============================================================================
# Makefile  Build, test and sign-off of the Hailux channel
# ============================================================================

SIGNOFF   ?= signoff
VENV      := build/venv
PYTHON    := $(VENV)/bin/python
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORES     := $(shell nproc)

# The machine image sets PDK_ROOT; this is its place there.
export PDK_ROOT ?= /opt/pdk

# The benches' post scripts run as python3 from signoff, so the project's own
# environment goes first on the path for every recipe.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build venv test pytest signoff wakeup pending crossings second-draw population plots clean

all: build

include mk/cosim.mk
include mk/layout.mk

build: venv cosim layout

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e ".[test,plot]"
	touch $@

# ----------------------------------------------------------------------------
# Main job and tests
# ----------------------------------------------------------------------------

# One line a step, because the first build and the run are silent for
# minutes. The plot goes beside the run, never over the datasheet's.
WAKEUP_RUN := build/signoff/hailux.sim.wakeup

wakeup:
	@echo "== environment: build/venv"
	@$(MAKE) --no-print-directory -s venv
	@echo "== controller: build/cosim (Verilator through vlnggen)"
	@$(MAKE) --no-print-directory -s cosim
	@echo "== layouts: build/layout/ota.gds and trim_dac.gds (Magic)"
	@$(MAKE) --no-print-directory -s layout
	@echo "== wake-up at tt: signoff sim signoff/hailux.toml wakeup --corner tt"
	@$(SIGNOFF) sim signoff/hailux.toml wakeup --corner tt --out $(WAKEUP_RUN)
	@echo "== wake-up plot"
	@$(PYTHON) doc/plots.py $(WAKEUP_RUN)/spec --only wakeup --out $(WAKEUP_RUN)

pytest: venv
	$(PYTHON) -m pytest -q

# The configurations run side by side, each with its own log, which is
# printed whole once all have ended. Each may use every core, because the
# drawn blocks' runs end early and would otherwise leave cores idle. A line
# is printed as each run ends.
signoff: build
	@mkdir -p build/logs
	@start=$$(date +%s); for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( $(SIGNOFF) run $$config -j $(CORES) > build/logs/$$name.log 2>&1; \
	      status=$$?; echo $$status > build/logs/$$name.rc; \
	      verdict=$$(grep -E '^SIGNOFF [A-Z]+' build/logs/$$name.log | tail -n 1); \
	      minutes=$$(awk -v s=$$(( $$(date +%s) - start )) 'BEGIN { printf "%.1f", s / 60 }'); \
	      echo "== $$name ended: exit $$status, $${verdict:-no verdict line}, $$minutes min" ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config (exit $$(cat build/logs/$$name.rc))"; \
	    cat build/logs/$$name.log; \
	    [ "$$(cat build/logs/$$name.rc)" = 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: build pytest signoff pending

# ----------------------------------------------------------------------------
# Longer runs, outside CI
# ----------------------------------------------------------------------------

crossings: build
	$(PYTHON) doc/crossings.py

# Calibration on a second mismatch draw, recorded in doc/second_draw.rst.
# signoff sim exits non-zero when a row misses; the record still gets
# written, and says where.
SECOND_DRAW_SEED ?= 1
SECOND_DRAW_RUN  := build/second_draw

second-draw: build
	-$(SIGNOFF) sim signoff/hailux.toml calibrate --corner tt,ss_cold,ff_hot,fs_hot \
	    --samples 20 --seed $(SECOND_DRAW_SEED) --out $(SECOND_DRAW_RUN) -j $(CORES)
	$(PYTHON) doc/second_draw.py $(SECOND_DRAW_RUN) --seed $(SECOND_DRAW_SEED)

# Both read the spec folder of a finished signoff run of signoff/hailux.toml.
# RUN is that folder and RUN_NAME how doc/population.rst names the run.
RUN      ?= build/signoff/hailux/spec
RUN_NAME ?= the signoff run in build/signoff/hailux

# Column population from the model, with the offset spread of the run's
# mismatch samples
population: venv
	$(PYTHON) -m hailux.population --run "$(RUN)" --run-name "$(RUN_NAME)"

# Datasheet plots
plots: venv
	$(PYTHON) doc/plots.py $(RUN)

clean:
	rm -rf build
