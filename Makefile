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

.PHONY: all deps convert check test signoff ofs-sweep mismatch crossings clean \
        sndr-sweep cal-sweep mismatch-model datasheet figures

all: cosim

# ----------------------------------------------------------------------
# Python packages of the measurements and tests
# ----------------------------------------------------------------------

deps:
	@$(PYTHON) -c "import numpy, scipy, pytest" 2>/dev/null || $(PYTHON) -m pip install -q numpy scipy pytest

# ----------------------------------------------------------------------
# Whole modulator at typical on one bridge input
# ----------------------------------------------------------------------

# The conversion prints the sinc2 mean, its error and the model's
# difference from it.
convert: deps cosim layout
	@mkdir -p build
	$(SIGNOFF) sim signoff/modulator.toml transfer --corner tt --samples 0 --at vin=$(VIN) \
	  > build/convert.log 2>&1; status=$$?; cat build/convert.log; exit $$status
	@grep -Eq 'mean_error=[0-9]' build/convert.log || \
	  { echo "convert: the transfer run printed no sinc2 mean (build/convert.log)" >&2; exit 1; }

ofs-sweep: deps
	$(SIGNOFF) sim signoff/modulator.toml ofs_sweep --corner tt

# ----------------------------------------------------------------------
# Records outside CI
# ----------------------------------------------------------------------

# One bench a block, the shortest that holds it.
CROSSING_BENCHES := ota1_dc ota2_loop clockgen ls_up comparator int1_step ofs_sweep

# The offset array's samples run on its charge bench, which gives the
# steps of ofs_sweep within 0.15 mV at tt for about a tenth of the CPU.
mismatch: deps layout
	$(PYTHON) -m bridgeadc.records mismatch signoff/modulator.toml --samples 40 \
	  --substitute ofs_sweep=signoff/ofs_array.toml:ofs_charge --out doc/mismatch.rst

crossings: deps layout
	$(PYTHON) -m bridgeadc.records crossings crossings/blocks.toml \
	  --benches $(CROSSING_BENCHES) --out doc/crossings.rst

# The model sweeps first run the sndr bench at each of their corners, whose
# characterisation sets the model's parameters there. The calibration
# record sets the transistor points of a sign-off run beside its own.
VALUES ?= build/signoff/modulator/spec/values.csv

sndr-sweep: deps layout
	$(PYTHON) -m bridgeadc.records sndr-sweep signoff/modulator.toml --out doc/sndr_sweep.rst

cal-sweep: deps layout
	$(PYTHON) -m bridgeadc.records cal-sweep signoff/modulator.toml --values $(VALUES) \
	  --out doc/cal_sweep.rst

mismatch-model: deps layout
	$(PYTHON) -m bridgeadc.records mismatch-model signoff/modulator.toml --seeds 40 \
	  --out doc/mismatch_model.rst

# Plots are made outside CI, so matplotlib is installed here only.
# Table of every sign-off figure for the datasheet, from a run's values
# (RUN names that run).
figures: deps
	$(PYTHON) -m bridgeadc.figures $(VALUES) --run "$(RUN)" --out doc/datasheet_figures.rst

# The loop gain and step curves come from runs of their benches made here.
COMMIT = $(shell git describe --always --dirty)

datasheet: deps layout
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	$(SIGNOFF) sim signoff/modulator.toml ota1_loop --corner tt --samples 0
	$(SIGNOFF) sim signoff/modulator.toml int1_step --corner tt --samples 0
	$(PYTHON) tools/datasheet_plots.py --values $(VALUES) --out doc/datasheet \
	  --loop-label "signoff sim of ota1_loop at tt, commit $(COMMIT)" \
	  --step-label "signoff sim of int1_step at tt, commit $(COMMIT)"

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------

check: test signoff

test: deps cosim
	$(PYTHON) -m pytest -q tests

# The drawn cells' configurations take a few minutes each. They run beside
# the modulator's, each into its own log, which is printed once all have
# ended, and any that fails fails the target.
MAIN_CONFIG  := signoff/modulator.toml
CELL_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))

signoff: deps cosim layout
	@echo "== signoff/pending"
	@cat signoff/pending
	@mkdir -p build/logs && rm -f build/logs/*.log build/logs/*.rc
	@status=0; \
	for config in $(CELL_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config > build/logs/$$name.log 2>&1; \
	    echo $$? > build/logs/$$name.rc ) & \
	done; \
	echo "== signoff run $(MAIN_CONFIG)"; \
	$(SIGNOFF) run $(MAIN_CONFIG) || status=1; \
	wait; \
	for config in $(CELL_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  cat build/logs/$$name.log; \
	  test "$$(cat build/logs/$$name.rc 2>/dev/null)" = 0 || status=1; \
	done; \
	exit $$status
	$(SIGNOFF) lock

clean:
	rm -rf build
