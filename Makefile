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

.PHONY: all deps convert check test signoff ofs-sweep mismatch crossings clean

all: cosim

# ----------------------------------------------------------------------
# Python packages of the measurements and tests
# ----------------------------------------------------------------------

deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install -q numpy pytest

# ----------------------------------------------------------------------
# Whole modulator at typical on one bridge input
# ----------------------------------------------------------------------

# signoff sim exits non-zero while a row of the transfer bench has no value
# yet (the model's agreement), so the conversion counts as run when its
# sinc2 mean error was printed.
convert: deps cosim
	@mkdir -p build
	-$(SIGNOFF) sim signoff/modulator.toml transfer --corner tt --samples 0 --at vin=$(VIN) \
	  2>&1 | tee build/convert.log
	@grep -Eq 'mean_error=[0-9]' build/convert.log || \
	  { echo "convert: the transfer run printed no sinc2 mean (build/convert.log)" >&2; exit 1; }

ofs-sweep: deps
	$(SIGNOFF) sim signoff/modulator.toml ofs_sweep --corner tt

# ----------------------------------------------------------------------
# Records outside CI
# ----------------------------------------------------------------------

# One bench a block, the shortest that holds it.
CROSSING_BENCHES := ota1_dc ota2_loop clockgen ls_up comparator int1_step ofs_sweep

mismatch: deps layout
	$(PYTHON) -m bridgeadc.records mismatch signoff/modulator.toml --samples 40 --out doc/mismatch.rst

crossings: deps layout
	$(PYTHON) -m bridgeadc.records crossings crossings/blocks.toml \
	  --benches $(CROSSING_BENCHES) --out doc/crossings.rst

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
