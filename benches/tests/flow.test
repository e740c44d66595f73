package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root flow reports.tcl]
source [file join $root flow wire_loads.tcl]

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

# UNCONSTRAINED ENDPOINTS
test flow-unconstrained-known {every listed endpoint is read} -body {
    flow::unconstrained_endpoints [case flow_unconstrained_three.rpt]
} -result {az data_out {wl[7]}}

test flow-unconstrained-one {the singular warning is read} -body {
    flow::unconstrained_endpoints [case flow_unconstrained_one.rpt]
} -result data_out

test flow-unconstrained-none {an empty frame is zero} -body {
    llength [flow::unconstrained_endpoints [case flow_unconstrained_none.rpt]]
} -result 0

test flow-unconstrained-short {a list shorter than its count fails} -body {
    flow::unconstrained_endpoints [case flow_unconstrained_short.rpt]
} -returnCodes error -result {flow: unconstrained endpoint report gives 3 endpoints and lists 2}

test flow-unconstrained-cut {a report without its last line fails} -body {
    flow::unconstrained_endpoints [case flow_unconstrained_cut.rpt]
} -returnCodes error -result {flow: unconstrained endpoint report cut short}

test flow-unconstrained-garbled {a line that is no endpoint fails} -body {
    flow::unconstrained_endpoints [case flow_unconstrained_garbled.rpt]
} -returnCodes error -result {flow: unconstrained endpoint line not understood: "wl[3] unconstrained"}

test flow-unconstrained-empty-file {a file without the frame fails} -body {
    flow::unconstrained_endpoints ""
} -returnCodes error -result {flow: unconstrained endpoint report without its first line}

test flow-unconstrained-missing {a missing report fails} -body {
    flow::unconstrained_endpoints [case flow_unconstrained_absent.rpt]
} -returnCodes error -match glob -result {flow: no report at *}

# WRITE ORDER
test flow-order-wordline {the worst wordline is found after a better one} -body {
    flow::least [dict filter [flow::endpoint_slacks [case flow_write_order.rpt]] key {wl\[*\]}]
} -result {{wl[1]} -0.9187}

test flow-order-driver {the write driver is read apart from the wordlines} -body {
    dict get [flow::endpoint_slacks [case flow_write_order.rpt]] wen
} -match close -result -0.1612

test flow-order-late-worst {a worse line for the same endpoint later in the report wins} -body {
    flow::least [flow::endpoint_slacks [case flow_write_order_late_worst.rpt]]
} -result {{wl[14]} -0.0730}

test flow-order-garbled {a slack that is not a number fails} -body {
    flow::endpoint_slacks [case flow_write_order_garbled.rpt]
} -returnCodes error -result {flow: unreadable slack "-0.9l87"}

test flow-order-unknown-line {a line that is no endpoint fails} -body {
    flow::endpoint_slacks [case flow_write_order_unknown_line.rpt]
} -returnCodes error -result {flow: endpoint line not understood: "Error: clock window not found"}

test flow-order-empty {a report without paths fails} -body {
    flow::endpoint_slacks [case flow_write_order_empty.rpt]
} -returnCodes error -match glob -result {flow: endpoint *}

test flow-least-orders {the least value wins in either order} -body {
    list [flow::least {a 0.3 b -0.2}] [flow::least {b -0.2 a 0.3}]
} -result {{b -0.2} {b -0.2}}

# WIRE LOADS
proc spef {name} {
    wire_loads::read_spef [case $name]
}

test flow-spef-mapped {a mapped bus net is read in fF under its SPICE name} -body {
    dict get [spef flow_spef_known.spef] count1
} -match close -result 3.05746

test flow-spef-coupling {the total, coupling included, is read and not the sum of pin nodes} -body {
    dict get [spef flow_spef_known.spef] window
} -match close -result 1.2

test flow-spef-direct-name {a net named without the map is read} -body {
    dict get [spef flow_spef_known.spef] row2
} -match close -result 1.8

test flow-spef-nets {every net is read once} -body {
    lsort [dict keys [spef flow_spef_known.spef]]
} -result {_00_ count1 pre_n row2 window}

test flow-spef-femto {a SPEF in femtofarads gives the same figure} -body {
    dict get [spef flow_spef_femto.spef] count1
} -match close -result 3.05746

test flow-spef-pin-cap {a SPEF whose totals hold pin capacitance fails} -body {
    spef flow_spef_pin_cap.spef
} -returnCodes error -result {wire loads: SPEF does not say PIN_CAP NONE, so its totals may hold pin capacitance}

test flow-spef-cut {a SPEF cut inside a net fails} -body {
    spef flow_spef_cut.spef
} -returnCodes error -result {wire loads: SPEF has 5 nets and 4 ends, so it is cut or garbled}

test flow-spef-garbled {a total that is not a number fails} -body {
    spef flow_spef_garbled.spef
} -returnCodes error -result {wire loads: unreadable net capacitance "0.0005409G9"}

test flow-spef-unmapped {a net missing from the name map fails} -body {
    spef flow_spef_unmapped.spef
} -returnCodes error -result {wire loads: SPEF net *9 is not in its name map}

test flow-spef-missing {a missing SPEF fails} -body {
    wire_loads::read_file [file join $root tests cases flow_spef_absent.spef] SPEF
} -returnCodes error -match glob -result {wire loads: no SPEF at *}

test flow-netlist-nets {ports, wires and vector bits get SPICE names} -body {
    wire_loads::netlist_nets [case flow_netlist_nets.v]
} -result {_00_ clk count0 count1 data_out group_enable3 row0}

test flow-estimate-margin {the routed figure times 1.2} -body {
    list [wire_loads::estimate 4.0] [wire_loads::estimate 2.5]
} -result {4.8 3.0}

test flow-estimate-round-up {the estimate is rounded up, never to the nearest} -body {
    wire_loads::estimate 0.42
} -result 0.6

test flow-estimate-floor {a short net gets the floor} -body {
    wire_loads::estimate 0.3
} -result 0.5

test flow-table-write {the table holds every netlist net at its estimate under the generated line} -body {
    lrange [split [wire_loads::table [spef flow_spef_known.spef] {pre_n count1}] \n] 1 end
} -result {{count1 3.7} {pre_n 0.7} {}}

test flow-table-write-header {the written table is read back} -body {
    wire_loads::read_table [wire_loads::table [spef flow_spef_known.spef] {pre_n count1}]
} -result {count1 3.7 pre_n 0.7}

test flow-table-write-missing {a netlist net that the SPEF lacks fails} -body {
    wire_loads::table [spef flow_spef_known.spef] {pre_n clock}
} -returnCodes error -result {wire loads: the routed SPEF has no net clock}

test flow-table-known {the table is read by net} -body {
    dict get [wire_loads::read_table [case flow_wire_table.txt]] count1
} -match close -result 3.0

test flow-table-garbled {a line with a unit fails} -body {
    wire_loads::read_table [case flow_wire_table_garbled.txt]
} -returnCodes error -result {wire loads: table line not understood: "count1 3.0 fF"}

test flow-table-comma {a decimal comma fails} -body {
    wire_loads::read_table [case flow_wire_table_comma.txt]
} -returnCodes error -result {wire loads: unreadable table capacitance "3,7"}

test flow-table-headless {a table without its generated line fails} -body {
    wire_loads::read_table [case flow_wire_table_headless.txt]
} -returnCodes error -result {wire loads: table without its generated first line}

test flow-table-twice {a net given twice fails} -body {
    wire_loads::read_table [case flow_wire_table_twice.txt]
} -returnCodes error -result {wire loads: table gives net _00_ twice}

test flow-table-empty {a table with no net fails} -body {
    wire_loads::read_table [lindex [split [case flow_wire_table.txt] \n] 0]
} -returnCodes error -result {wire loads: table holds no net}

# Routed count1 3.06 against 3.0 is over, window 1.2 against 1.2 is not, row2 has no line.
set wire_comparison [wire_loads::compare [spef flow_spef_known.spef] [wire_loads::read_table [case flow_wire_table.txt]]]

test flow-wire-over {a net above its estimate is counted, one equal to it is not} -body {
    dict get $wire_comparison over
} -result count1

test flow-wire-missing {a routed net without a line is counted} -body {
    dict get $wire_comparison missing
} -result row2

test flow-wire-under {nets under their estimate are not counted} -body {
    dict get [wire_loads::compare {a 0.4 b 1.0} {a 0.5 b 1.1}] over
} -result {}

test flow-wire-largest {the largest nets come first whatever their order} -body {
    list [wire_loads::largest {a 1.0 b 3.0 c 2.0} 2] [wire_loads::largest {c 2.0 b 3.0 a 1.0} 2]
} -result {{{b 3.0} {c 2.0}} {{b 3.0} {c 2.0}}}

test flow-wire-total {the total adds every net} -body {
    wire_loads::total [spef flow_spef_known.spef]
} -match close -result 6.748429

# WIRE LOADS IN THE SPICE NETLIST
proc to_spice {table} {
    exec tclsh [file join $::root synth to_spice.tcl] [file join $::root tests cases flow_netlist_nets.v] \
        [file join $::root tests cases $table]
}

test flow-spice-wires {each net gets its table load as a grounded capacitor inside the subcircuit} -body {
    set text [to_spice to_spice_wires.txt]
    list [regexp -line {^cwire_count1 count1 vss 3.7f$} $text] [regexp -line {^cwire_group_enable3 group_enable3 vss 1.1f$} $text] \
        [expr {[string first cwire_count1 $text] < [string first ".ends sequencer" $text]}] [regexp {cwire_vss|cwire_unconnected} $text]
} -result {1 1 1 0}

test flow-spice-wires-short {a net of the netlist without a table line fails} -body {
    to_spice to_spice_wires_short.txt
} -returnCodes error -match glob -result {*net count1 has no entry*}

test flow-spice-wires-stale {a table net that the netlist no longer has fails} -body {
    to_spice to_spice_wires_stale.txt
} -returnCodes error -match glob -result {*table net stale_net is not a net of the sequencer*}

cleanupTests
