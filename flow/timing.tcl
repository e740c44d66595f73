# SESSION
# One corner is loaded, so derived clocks take that corner's latency.
read_lef $::env(TECH_LEF)
read_lef $::env(SC_LEF)
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# REPORT
# Every endpoint's worst path, so that a latch's borrowed time is printed
# beside its slack.
set report $::env(TIMING_REPORT)
file delete $report
foreach delay {max min} {
    report_checks -path_delay $delay -group_path_count 1000 -endpoint_path_count 1 -digits 4 >> $report
}
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
