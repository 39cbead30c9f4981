# ======================================================================
# Makefile             Builds, runs and checks the bridge modulator
# ======================================================================

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VIN      ?= 0.3

export PYTHONPATH := $(CURDIR)/tools$(if $(PYTHONPATH),:$(PYTHONPATH))

include mk/logic.mk

.PHONY: all convert check test signoff ofs-sweep clean

all: cosim

# ----------------------------------------------------------------------
# Whole modulator at typical on one bridge input
# ----------------------------------------------------------------------

convert: cosim
	$(SIGNOFF) sim signoff/modulator.toml transfer --corner tt --samples 0 --at vin=$(VIN)

ofs-sweep:
	$(SIGNOFF) sim signoff/modulator.toml ofs_sweep --corner tt

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------

check: test signoff

test: cosim
	$(PYTHON) -m pytest -q tests

signoff: cosim
	@echo "== signoff/pending"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	$(SIGNOFF) lock

clean:
	rm -rf build
