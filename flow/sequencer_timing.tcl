# ROUTED DESIGN
set results $::env(RESULTS)

read_db $results/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# DERATE
# Every cell and net delay, clock and data, 5% late and 5% early.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CHECKS
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
