# setup at the slow corner and hold at the fast one, with the extracted parasitics
report_worst_slack -max -corner slow -digits 4 > $::env(REPORTS_DIR)/6_setup_slow.rpt
report_worst_slack -min -corner fast -digits 4 > $::env(REPORTS_DIR)/6_hold_fast.rpt
report_checks -path_delay max -corner slow -format full_clock_expanded > $::env(REPORTS_DIR)/6_setup_slow_path.rpt
report_checks -path_delay min -corner fast -format full_clock_expanded > $::env(REPORTS_DIR)/6_hold_fast_path.rpt
