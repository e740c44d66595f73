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

# UNCONSTRAINED ENDPOINTS
# check_setup prints nothing when every endpoint is constrained, so the report
# is framed by two lines of its own, and an empty frame reads as zero.
set report $::env(TIMING_UNCONSTRAINED)
file delete $report
set channel [open $report w]
puts $channel "begin unconstrained endpoints"
close $channel
check_setup -verbose -unconstrained_endpoints >> $report
set channel [open $report a]
puts $channel "end unconstrained endpoints"
close $channel

# WRITE ORDER AT E5
# The wordlines' and the write driver's checks against the precharge, also in
# the full report, one line an endpoint
set report $::env(TIMING_WRITE_ORDER)
file delete $report
foreach port {wl* wen} {
    report_checks -path_delay max -through [get_ports $port] -to [get_clocks window] -format end \
        -group_path_count 100 -digits 4 >> $report
}
