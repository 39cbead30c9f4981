# ============================================================================
# cal_ctrl.sdc    Clock, port and derate constraints of cal_ctrl
# ============================================================================

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

# 2.56 MHz, high in phase 1; every register of cal_ctrl runs on the fall
set period 390.625

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

set inputs  [get_ports {rst_n dout}]
set outputs [get_ports {ofs_en ofs_code[*] done}]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {clk rst_n dout}]
set_load 0.02 $outputs

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# DOUT leaves the comparator's SR latch within 60 ns of the rising edge,
# including the strobe path and the output level shifter. The release of
# rst_n comes from logic on the same rising edge.
set_input_delay -clock clk -max 60 $inputs
set_input_delay -clock clk -min 0  $inputs

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

# The code must reach the array through its level shifters 40 ns before
# phase 1 starts, and must hold until CLK has fallen, because the array's
# top plates open only after that edge.
set_output_delay -clock clk -max 40 $outputs
set_output_delay -clock clk -clock_fall -min 0 -add_delay $outputs
