package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root flow reports.tcl]

proc case {name} {
    flow::read_report [file join $::root tests cases $name]
}

proc margins {name} {
    flow::slack_margins [case $name]
}

customMatch close {apply {{expected actual} {
    expr {[string is double -strict $actual] && abs($actual - $expected) <= 1e-6}
}}}

# SLACK
test flow-slack-known-setup {a borrowing latch counts the borrow it has left, here more than the register's slack} -body {
    dict get [margins flow_timing_known.rpt] setup
} -match close -result 0.5

test flow-slack-known-hold {the hold margin is the removal slack} -body {
    dict get [margins flow_timing_known.rpt] hold
} -match close -result 0.12

test flow-slack-latch-first {the latch has less borrow left than the register's slack, and comes first} -body {
    dict get [margins flow_timing_latch_first.rpt] setup
} -match close -result 0.2

test flow-slack-latch-first-hold {the worse of two hold paths comes first} -body {
    dict get [margins flow_timing_latch_first.rpt] hold
} -match close -result 0.08

test flow-slack-over-borrow {a latch that runs out of borrow keeps its negative slack} -body {
    dict get [margins flow_timing_over_borrow.rpt] setup
} -match close -result -0.12

test flow-slack-missing {a missing report fails} -body {
    margins flow_timing_none.rpt
} -returnCodes error -match glob -result {flow: no report at *}

test flow-slack-garbled {a slack that is not a number fails} -body {
    margins flow_timing_garbled.rpt
} -returnCodes error -result {flow: unreadable slack "0.5O00"}

test flow-slack-cut {a worst-slack line that no listed path reaches fails} -body {
    margins flow_timing_cut.rpt
} -returnCodes error -match glob -result {flow: worst min slack -0.2500 differs*}

test flow-slack-no-worst {a report without its worst hold slack fails} -body {
    margins flow_timing_no_worst.rpt
} -returnCodes error -result {flow: timing report without its worst min slack}

test flow-slack-no-hold {a report without hold paths fails} -body {
    margins flow_timing_no_hold.rpt
} -returnCodes error -result {flow: timing report holds no min path}

test flow-slack-half-borrow {a latch path with only one of its borrowing lines fails} -body {
    margins flow_timing_half_borrow.rpt
} -returnCodes error -result {flow: latch path with half of its borrowing lines}

test flow-slack-empty {text without a path fails} -body {
    flow::slack_margins "No paths found.\n"
} -returnCodes error -result {flow: timing report holds no path}

# VIOLATIONS
test flow-router-two {each violation record of the router counts} -body {
    flow::router_violations [case flow_drc_two.rpt]
} -result 2

test flow-router-clean {the router writes an empty report when it is clean} -body {
    flow::router_violations [case flow_drc_clean.rpt]
} -result 0

test flow-router-garbled {a report with text but no record fails} -body {
    flow::router_violations [case flow_drc_garbled.rpt]
} -returnCodes error -result {flow: router DRC report holds no violation record}

test flow-router-log {the router's last total counts, not an earlier one} -body {
    flow::router_log_violations [case flow_route_log.txt]
} -result 0

test flow-antenna-log {the last antenna check counts} -body {
    flow::antenna_net_violations [case flow_route_log.txt]
} -result 1

test flow-router-log-cut {a log that ends before the router's total fails} -body {
    flow::router_log_violations [case flow_route_log_cut.txt]
} -returnCodes error -result {flow: log without the router's violation count}

test flow-antenna-log-cut {a log without an antenna check fails} -body {
    flow::antenna_net_violations [case flow_route_log_cut.txt]
} -returnCodes error -result {flow: log without the antenna check}

test flow-klayout-one {each item of the report database counts} -body {
    flow::klayout_violations [case flow_klayout_one.lyrdb]
} -result 1

test flow-klayout-cut {a report database cut short fails} -body {
    flow::klayout_violations [case flow_klayout_cut.lyrdb]
} -returnCodes error -result {flow: KLayout DRC report is not a whole report database}

# KEPT GATES
set comparison [flow::compare_cells [flow::netlist_cells [case flow_netlist_synthesised.v]] \
    [flow::netlist_cells [case flow_netlist_routed.v]]]

test flow-cells-changed {a resized gate is found under its escaped name} -body {
    dict get $comparison changed
} -result {{row_group[0].enable_gate sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__nor2_2}}

test flow-cells-missing {a removed gate is found} -body {
    dict get $comparison missing
} -result {_14_}

test flow-cells-added {added buffers are listed with their cells} -body {
    dict get $comparison added
} -result {hold1 sky130_fd_sc_hd__dlygate4sd3_1 clkbuf_0_clock sky130_fd_sc_hd__clkbuf_2}

test flow-cells-empty {a netlist without kit cells fails} -body {
    flow::netlist_cells "module sequencer(clk);\nendmodule\n"
} -returnCodes error -result {flow: netlist holds no kit cell}

# POWER
test flow-power-known {each instance gets its total power} -body {
    dict get [flow::instance_power [case flow_power.rpt]] hold1
} -match close -result 1.8797e-06

test flow-power-escaped {an escaped instance name is read as the netlist writes it} -body {
    dict get [flow::instance_power [case flow_power.rpt]] {row_group[0].enable_gate}
} -match close -result 8.5483e-06

test flow-power-nan {a power that is not a number fails} -body {
    flow::instance_power [case flow_power_nan.rpt]
} -returnCodes error -result {flow: unreadable power "NaN"}

test flow-power-headless {a report without its header fails} -body {
    flow::instance_power [case flow_power_headless.rpt]
} -returnCodes error -result {flow: power report without its header}

cleanupTests
