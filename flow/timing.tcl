# DESIGN
read_db $::env(FINAL_ODB)
read_liberty $::env(LIBERTY)
read_spef $::env(FINAL_SPEF)

# CONSTRAINTS
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]

# REPORTS
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
