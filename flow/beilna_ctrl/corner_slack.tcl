# ---------------------------------------------------------------------------
# corner_slack.tcl  Worst slack of the routed block at one corner
# ---------------------------------------------------------------------------

read_db $::env(CTRL_ODB)
foreach library $::env(CTRL_LIBS) {
  read_liberty $library
}
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CTRL_SPEF)

report_checks -path_delay min_max -format end -group_path_count 10

puts [format "setup_slack_ns = %.4f" [worst_slack -max]]
puts [format "hold_slack_ns = %.4f" [worst_slack -min]]
