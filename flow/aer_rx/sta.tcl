# ONE CORNER
# Only this corner's Liberty is read, so no other corner's delays leak into the clock latencies.
read_db $::env(AER_RX_ODB)
read_liberty $::env(AER_RX_LIB)

# PARASITICS
# The kit has one set of extraction rules, so each corner scales them by its own factor.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(AER_RX_RCX_RULES)
set rc_factor $::env(AER_RX_RC_FACTOR)
adjust_rc -res_factor $rc_factor -cc_factor $rc_factor -gndc_factor $rc_factor
write_spef $::env(AER_RX_SPEF)
read_spef $::env(AER_RX_SPEF)

# CONSTRAINTS
set ::clock_tree_built 1
read_sdc $::env(AER_RX_SDC)

# CHECKS
puts "== check_setup"
check_setup -verbose
puts "== setup"
report_checks -path_delay max -group_path_count 1 -digits 4
puts "== hold"
report_checks -path_delay min -group_path_count 1 -digits 4
puts "== end"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
