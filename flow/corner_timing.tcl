# LOAD ONE CORNER
foreach lib_file $::env(CORNER_LIB_FILES) {
  read_liberty $lib_file
}
read_db $::env(FINAL_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FINAL_SPEF)
set_propagated_clock [all_clocks]

# CONSTRAINT COVERAGE
puts "== check_setup"
check_setup -verbose
puts "== end check_setup"

# SLACK
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# WORST PATHS
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
