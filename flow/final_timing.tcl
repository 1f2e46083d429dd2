# ==============================================================================
# final_timing.tcl          Slack and antennas of the routed sequencer
# ==============================================================================
# Run by scripts/run_flow.sh in OpenROAD on the flow's final database, with
# the committed SDC and the flow's own extraction for both corners.

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

read_db $::env(RESULTS_DIR)/6_final.odb

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) {
  read_liberty -corner slow $lib
}
foreach lib $::env(FAST_LIB_FILES) {
  read_liberty -corner fast $lib
}

read_sdc $::env(LOFKEL_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

check_setup -verbose
report_checks -path_delay max -scenes slow -fields {slew capacitance fanout} -digits 3
report_checks -path_delay min -scenes fast -fields {slew capacitance fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "worst setup slack slow: [format %.3f [sta::worst_slack -scene slow -max]]"
puts "worst hold slack fast: [format %.3f [sta::worst_slack -scene fast -min]]"

# ------------------------------------------------------------------------------
# Antennas
# ------------------------------------------------------------------------------

set antenna_nets [check_antennas]
puts "antenna violations: $antenna_nets"
