# ============================================================================
# Makefile  Build, test and sign-off of the Hailux channel
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build test pytest signoff wakeup pending clean

all: build

include mk/cosim.mk

build: cosim

# ----------------------------------------------------------------------------
# Main job and tests
# ----------------------------------------------------------------------------

wakeup: build
	$(SIGNOFF) sim signoff/hailux.toml wakeup --corner tt

pytest:
	$(PYTHON) -m pytest -q

signoff: build
	@set -e; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: build pytest signoff pending

clean:
	rm -rf build
