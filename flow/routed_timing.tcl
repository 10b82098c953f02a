read_db $::env(ROUTED_ODB)
foreach library $::env(CORNER_LIBS) {
  read_liberty $library
}

# PARASITICS AND CONSTRAINTS
# The SPEF is read again after the SDC because a load set after it is timed wrongly until then.
read_spef $::env(ROUTED_SPEF)
set ::clock_tree_built 1
source $::env(CAL_LOGIC_SDC)
read_spef $::env(ROUTED_SPEF)

# PATHS
report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 4 > $::env(SETUP_REPORT)
report_worst_slack -max -digits 4 >> $::env(SETUP_REPORT)
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 4 > $::env(HOLD_REPORT)
report_worst_slack -min -digits 4 >> $::env(HOLD_REPORT)
check_setup -verbose > $::env(SETUP_CHECK_REPORT)
