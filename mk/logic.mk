# ============================================================================
# logic.mk    Calibration logic benches, cosim library and flow
# ============================================================================

LOGIC_ROOT   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
COSIM_DIR    := $(LOGIC_ROOT)/build/cosim
COSIM_LIB    := $(COSIM_DIR)/cal_ctrl_cosim.so
LOGIC_DIR    := $(LOGIC_ROOT)/build/logic
LOGIC_RTL    := $(LOGIC_ROOT)/rtl/cal_ctrl.sv
COSIM_RTL    := $(LOGIC_ROOT)/rtl/cal_ctrl_cosim.sv $(LOGIC_RTL)
LOGIC_TB     := $(LOGIC_ROOT)/rtl/tb/cal_ctrl_tb.sv
BENCH_TB     := $(LOGIC_ROOT)/rtl/tb/cal_ctrl_bench.sv
RESET_TB     := $(LOGIC_ROOT)/rtl/tb/cal_ctrl_reset_tb.sv

FLOW_WORK    := $(LOGIC_ROOT)/build/flow
FLOW_CONFIG  := $(LOGIC_ROOT)/flow/config.mk
FLOW_PDK     := $(FLOW_HOME)/platforms/ihp-sg13g2
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/cal_ctrl/base
FLOW_REPORTS := $(FLOW_WORK)/reports/ihp-sg13g2/cal_ctrl/base
FLOW_CHECKS  := $(FLOW_WORK)/checks
FLOW_CORES   ?= 2

.PHONY: cosim logic-test logic-bench logic-reset flow

# ----------------------------------------------------------------------------
# d_cosim library
# ----------------------------------------------------------------------------

# vlnggen writes into the current directory and names its output after the
# first argument ending in ".v". With .sv sources that name is empty, so the
# library comes out as ".so" beside "_obj_dir" and is renamed here.
cosim: $(COSIM_LIB)

$(COSIM_LIB): $(COSIM_RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module cal_ctrl_cosim $(COSIM_RTL)
	mv $(COSIM_DIR)/.so $@

# ----------------------------------------------------------------------------
# Icarus self-check
# ----------------------------------------------------------------------------

logic-test:
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -Wall -o $(LOGIC_DIR)/cal_ctrl_tb.vvp $(LOGIC_TB) $(LOGIC_RTL)
	vvp -n $(LOGIC_DIR)/cal_ctrl_tb.vvp

# ----------------------------------------------------------------------------
# Self-checking bench and reset test
# ----------------------------------------------------------------------------

# Each prints its figure as its last line, and a run that stops before it
# fails the target. Failed checks are the figure's business, not make's.
logic-bench:
	@mkdir -p $(LOGIC_DIR)
	@rm -f $(LOGIC_DIR)/cal_ctrl_bench.vvp
	@iverilog -g2012 -Wall -o $(LOGIC_DIR)/cal_ctrl_bench.vvp $(BENCH_TB) $(LOGIC_RTL)
	@vvp -n $(LOGIC_DIR)/cal_ctrl_bench.vvp > $(LOGIC_DIR)/cal_ctrl_bench.log; \
	  status=$$?; cat $(LOGIC_DIR)/cal_ctrl_bench.log; test $$status -eq 0 && \
	  grep -Eq '^failures = [0-9]+$$' $(LOGIC_DIR)/cal_ctrl_bench.log

logic-reset:
	@mkdir -p $(LOGIC_DIR)
	@rm -f $(LOGIC_DIR)/cal_ctrl_reset_tb.vvp
	@iverilog -g2012 -Wall -o $(LOGIC_DIR)/cal_ctrl_reset_tb.vvp $(RESET_TB) $(LOGIC_RTL)
	@vvp -n $(LOGIC_DIR)/cal_ctrl_reset_tb.vvp > $(LOGIC_DIR)/cal_ctrl_reset_tb.log; \
	  status=$$?; cat $(LOGIC_DIR)/cal_ctrl_reset_tb.log; test $$status -eq 0 && \
	  grep -Eq '^unknown_outputs = [0-9]+$$' $(LOGIC_DIR)/cal_ctrl_reset_tb.log

# ----------------------------------------------------------------------------
# OpenROAD flow on SG13G2
# ----------------------------------------------------------------------------

# The stock flow runs from build/flow, so that nothing is written under
# FLOW_HOME, and starts afresh every time. The flow's `make lvs` fails as
# installed and is left out. KLayout's density rules are switched off,
# because a block cannot meet the chip's density windows without the
# chip's fill. Each corner is then timed in a session of its own.
flow:
	@test -d "$(FLOW_PDK)" || { echo "flow: no ihp-sg13g2 platform under FLOW_HOME" >&2; exit 1; }
	@rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_CHECKS)
	@cd $(FLOW_WORK) && /usr/bin/time -f '%e %U %S' -o $(FLOW_WORK)/flow.time \
	  $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(FLOW_CONFIG) WORK_HOME=$(FLOW_WORK) \
	  NUM_CORES=$(FLOW_CORES) finish > $(FLOW_WORK)/flow.log 2>&1 || \
	  { tail -n 40 $(FLOW_WORK)/flow.log >&2; echo "flow: ORFS failed (build/flow/flow.log)" >&2; exit 1; }

	@cd $(FLOW_CHECKS) && /usr/bin/time -f '%e %U %S' -o $(FLOW_CHECKS)/drc.time \
	  klayout -b -rd in_gds=$(FLOW_RESULTS)/6_final.gds -rd report_file=$(FLOW_CHECKS)/drc.lyrdb \
	  -rd threads=1 -rd densityRules=false -r $(FLOW_PDK)/drc/sg13g2_minimal.lydrc \
	  > $(FLOW_CHECKS)/drc.log 2>&1 || \
	  { tail -n 20 $(FLOW_CHECKS)/drc.log >&2; echo "flow: KLayout DRC failed" >&2; exit 1; }

	@for corner in slow fast; do \
	  case $$corner in \
	    slow) lib=sg13g2_stdcell_slow_1p08V_125C.lib; scale=1.11 ;; \
	    fast) lib=sg13g2_stdcell_fast_1p32V_m40C.lib; scale=0.89 ;; \
	  esac; \
	  ( cd $(FLOW_CHECKS) && TIMING_LIB=$(FLOW_PDK)/lib/$$lib TIMING_RC_SCALE=$$scale \
	    TIMING_ODB=$(FLOW_RESULTS)/6_final.odb TIMING_SDC=$(LOGIC_ROOT)/flow/cal_ctrl.sdc \
	    TIMING_SPEF=$(FLOW_CHECKS)/$$corner.spef RCX_RULES=$(FLOW_PDK)/rcx_patterns.rules \
	    /usr/bin/time -f '%e %U %S' -o $(FLOW_CHECKS)/$$corner.time \
	    openroad -no_init -no_splash -exit $(LOGIC_ROOT)/flow/timing.tcl \
	    > $(FLOW_CHECKS)/$$corner.log 2>&1 ) || \
	  { tail -n 20 $(FLOW_CHECKS)/$$corner.log >&2; echo "flow: $$corner timing failed" >&2; exit 1; }; \
	done

	@cat $(FLOW_WORK)/flow.time $(FLOW_CHECKS)/drc.time $(FLOW_CHECKS)/slow.time $(FLOW_CHECKS)/fast.time | \
	  awk '{ wall += $$1; cpu += $$2 + $$3 } END { printf "flow: %.0f s wall, %.0f CPU-s\n", wall, cpu > "/dev/stderr" }'
	@python3 $(LOGIC_ROOT)/flow/figures.py --route $(FLOW_REPORTS)/5_route_drc.rpt \
	  --layout $(FLOW_CHECKS)/drc.lyrdb --slow $(FLOW_CHECKS)/slow.log --fast $(FLOW_CHECKS)/fast.log
