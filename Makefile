# ======================================================================
# Makefile             Builds, runs and checks the bridge modulator
# ======================================================================

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VIN      ?= 0.3

export PYTHONPATH := $(CURDIR)/tools$(if $(PYTHONPATH),:$(PYTHONPATH))

include mk/logic.mk
include mk/layout.mk

.PHONY: all deps convert check test signoff ofs-sweep clean

all: cosim

# ----------------------------------------------------------------------
# Python packages of the measurements and tests
# ----------------------------------------------------------------------

deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install -q numpy pytest

# ----------------------------------------------------------------------
# Whole modulator at typical on one bridge input
# ----------------------------------------------------------------------

convert: deps cosim
	$(SIGNOFF) sim signoff/modulator.toml transfer --corner tt --samples 0 --at vin=$(VIN)

ofs-sweep: deps
	$(SIGNOFF) sim signoff/modulator.toml ofs_sweep --corner tt

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------

check: test signoff

test: deps cosim
	$(PYTHON) -m pytest -q tests

signoff: deps cosim layout
	@echo "== signoff/pending"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	$(SIGNOFF) lock

clean:
	rm -rf build
