# setup at the slow corner and hold at the fast one, with the extracted parasitics
report_checks -path_delay max -scenes slow -format slack_only > $::env(REPORTS_DIR)/6_setup_slow.rpt
report_checks -path_delay min -scenes fast -format slack_only > $::env(REPORTS_DIR)/6_hold_fast.rpt
report_checks -path_delay max -scenes slow -format full_clock_expanded > $::env(REPORTS_DIR)/6_setup_slow_path.rpt
report_checks -path_delay min -scenes fast -format full_clock_expanded > $::env(REPORTS_DIR)/6_hold_fast_path.rpt
