# ============================================================================
# timing.tcl    One-corner timing and checks of the routed cal_ctrl
# ============================================================================

# The markers below must keep their order with the tool's own messages.
fconfigure stdout -buffering line

# ----------------------------------------------------------------------------
# Design at one corner
# ----------------------------------------------------------------------------

# One library a session, so that no latency is shared between corners.
read_liberty $::env(TIMING_LIB)
read_db      $::env(TIMING_ODB)
read_sdc     $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Parasitics
# ----------------------------------------------------------------------------

# The platform has one set of extraction rules, so the corner's wiring is
# its nominal RC scaled by TIMING_RC_SCALE (1.11 slow, 0.89 fast).
set scale $::env(TIMING_RC_SCALE)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(TIMING_SPEF)
read_spef  $::env(TIMING_SPEF)

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

puts "== slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

puts "== constraints"
check_setup -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

# sta::max_fanout_violation_count stops this OpenROAD with signal 11, so
# the violators are counted from the report instead.
puts "== electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "== antennas"
check_antennas

# ----------------------------------------------------------------------------
# Worst paths, for reading
# ----------------------------------------------------------------------------

puts "== paths"
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

puts "== end"
