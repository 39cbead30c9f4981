# ============================================================================
# logic.mk    Calibration logic cosim library and Icarus check
# ============================================================================

LOGIC_ROOT   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
COSIM_DIR    := $(LOGIC_ROOT)/build/cosim
COSIM_LIB    := $(COSIM_DIR)/cal_ctrl_cosim.so
LOGIC_DIR    := $(LOGIC_ROOT)/build/logic
LOGIC_RTL    := $(LOGIC_ROOT)/rtl/cal_ctrl.sv
COSIM_RTL    := $(LOGIC_ROOT)/rtl/cal_ctrl_cosim.sv $(LOGIC_RTL)
LOGIC_TB     := $(LOGIC_ROOT)/rtl/tb/cal_ctrl_tb.sv

.PHONY: cosim logic-test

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
