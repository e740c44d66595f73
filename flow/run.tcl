set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow reports.tcl]
source [file join $root flow wire_loads.tcl]

proc fail {message} {
    puts stderr $message
    exit 1
}

# Runs a tool with its output in a log, and shows the log's end if it fails
proc run_logged {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        set channel [open $log r]
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        puts stderr [join [lrange $lines end-30 end] \n]
        fail "flow: [lindex $args 0] failed, log in $log"
    }
}

# SETUP
# --write-wire-loads rewrites the committed wire-load table from this run's
# routed design before the table is compared with it.
set write_wire_loads 0
foreach argument $argv {
    if {$argument eq "--write-wire-loads"} {
        set write_wire_loads 1
    } else {
        fail "usage: tclsh flow/run.tcl ?--write-wire-loads?"
    }
}
if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    fail "flow: FLOW_HOME does not name the ORFS flow folder"
}
set flow_home $env(FLOW_HOME)
set netlist [file join $root build synth sequencer.v]
if {![file isfile $netlist]} {
    fail "flow: no synthesised netlist at $netlist (make all builds it)"
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file join $env(SIGNOFF_DIR) flow]
} else {
    set work [file join $root build flow]
}
file delete -force $work
file mkdir $work
set make [list make -C $flow_home DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=[file join $work orfs] FLOW_HOME=$flow_home]

# FLOW
set start [clock seconds]
run_logged [file join $work flow.log] {*}$make finish drc
set seconds [expr {[clock seconds] - $start}]

set settings [dict create]
set names {RESULTS_DIR REPORTS_DIR LOG_DIR TECH_LEF SC_LEF SLOW_LIB_FILES SLOW_COLD_LIB_FILES
    FAST_LIB_FILES FAST_HOT_LIB_FILES TYPICAL_LIB_FILES}
foreach line [split [exec {*}$make -s {*}[lmap name $names {string cat print- $name}]] \n] {
    if {[regexp {^(\w+): (.*)$} $line -> name value]} {
        dict set settings $name [string trim $value]
    }
}
foreach name $names {
    if {![dict exists $settings $name] || [dict get $settings $name] eq ""} {
        fail "flow: ORFS gives no $name"
    }
}
set results [dict get $settings RESULTS_DIR]
set reports [dict get $settings REPORTS_DIR]
set logs [dict get $settings LOG_DIR]
set env(TECH_LEF) [dict get $settings TECH_LEF]
set env(SC_LEF) [dict get $settings SC_LEF]
set env(SEQUENCER_SDC) [file join $root flow sequencer.sdc]

# TIMING, ONE CORNER AT A TIME
# Each figure is the worse of the two temperature ends of its Liberty corner.
set corners {slow slow slow_cold slow fast fast fast_hot fast}
set env(TIMING_ODB) [file join $results 6_final.odb]
set env(TIMING_SPEF) [file join $results 6_final.spef]
foreach {corner figure} $corners {
    set env(TIMING_LIB) [dict get $settings [string toupper $corner]_LIB_FILES]
    set env(TIMING_REPORT) [file join $work timing_$corner.rpt]
    set env(TIMING_UNCONSTRAINED) [file join $work unconstrained_$corner.rpt]
    set env(TIMING_WRITE_ORDER) [file join $work write_order_$corner.rpt]
    run_logged [file join $work timing_$corner.log] openroad -no_init -exit [file join $root flow timing.tcl]
}

# FIGURES
set slack [dict create]
set unconstrained 0
if {[catch {
    foreach {corner figure} $corners {
        set margins [flow::slack_margins [flow::read_report [file join $work timing_$corner.rpt]]]
        set worst [expr {min([dict get $margins setup], [dict get $margins hold])}]
        if {![dict exists $slack $figure] || $worst < [dict get $slack $figure]} {
            dict set slack $figure $worst
        }
        lappend notes [format "%s Liberty (%s): worst setup margin %.3f ns, worst hold margin %.3f ns" \
            $corner [file rootname [file tail [dict get $settings [string toupper $corner]_LIB_FILES]]] \
            [dict get $margins setup] [dict get $margins hold]]

        set names [flow::unconstrained_endpoints [flow::read_report [file join $work unconstrained_$corner.rpt]]]
        set unconstrained [expr {max($unconstrained, [llength $names])}]
        if {[llength $names] > 0} {
            lappend notes "$corner Liberty: unconstrained endpoints [join $names]"
        }

        set order [flow::endpoint_slacks [flow::read_report [file join $work write_order_$corner.rpt]]]
        set wordlines [dict filter $order key {wl\[*\]}]
        if {[dict size $wordlines] != 16 || ![dict exists $order wen]} {
            error "flow: write order report of $corner lacks a wordline or wen"
        }
        lassign [flow::least $wordlines] wordline wordline_slack
        lappend notes [format "%s Liberty: write order at e5, wordline off to precharge on %.3f ns (%s),\
            write driver off to precharge on %.3f ns" $corner $wordline_slack $wordline [dict get $order wen]]
    }

    set route_log [flow::read_report [file join $logs 5_2_route.log]]
    set router [flow::router_violations [flow::read_report [file join $reports 5_route_drc.rpt]]]
    set router_total [flow::router_log_violations $route_log]
    set antenna [flow::antenna_net_violations $route_log]
    set klayout [flow::klayout_violations [flow::read_report [file join $reports 6_drc.lyrdb]]]
    set violations [expr {max($router, $router_total) + $antenna + $klayout}]
    lappend notes "router DRC $router (log $router_total), antenna nets $antenna, KLayout DRC $klayout"

    # WIRE LOADS
    set spef [file join $results 6_final.spef]
    set table_path [file join $root synth wire_loads.txt]
    set routed_loads [wire_loads::read_spef [wire_loads::read_file $spef "routed SPEF"]]
    if {$write_wire_loads} {
        set nets [wire_loads::netlist_nets [wire_loads::read_file $netlist "synthesised netlist"]]
        set channel [open $table_path.tmp w]
        puts -nonewline $channel [wire_loads::table $routed_loads $nets]
        close $channel
        file rename -force $table_path.tmp $table_path
        lappend notes "wire loads: wrote $table_path"
    }
    set table [wire_loads::read_table [wire_loads::read_file $table_path "wire-load table"]]
    set wire_comparison [wire_loads::compare $routed_loads $table]
    set largest [lmap pair [wire_loads::largest $routed_loads 5] {format "%s %.2f" {*}$pair}]
    lappend notes [format "wire loads: routed %.1f fF over %d nets (largest %s fF), table %.1f fF over %d nets" \
        [wire_loads::total $routed_loads] [dict size $routed_loads] [join $largest ", "] \
        [wire_loads::total $table] [dict size $table]]
    foreach net [dict get $wire_comparison over] {
        lappend notes [format "wire loads: %s routed %.3f fF, above its %.1f fF in the table" \
            $net [dict get $routed_loads $net] [dict get $table $net]]
    }
    foreach net [dict get $wire_comparison missing] {
        lappend notes "wire loads: routed net $net is not in the table"
    }
    set over_estimate [expr {[llength [dict get $wire_comparison over]] + [llength [dict get $wire_comparison missing]]}]

    set synthesised [flow::netlist_cells [flow::read_report $netlist]]
    set routed [flow::netlist_cells [flow::read_report [file join $results 6_final.v]]]
    set comparison [flow::compare_cells $synthesised $routed]
} message]} {
    fail $message
}

# KEPT GATES AND ADDED CELLS
foreach name [dict get $comparison missing] {
    puts stderr "flow: synthesised gate $name is missing from the routed netlist"
}
foreach change [dict get $comparison changed] {
    puts stderr "flow: synthesised gate [lindex $change 0] changed from [lindex $change 1] to [lindex $change 2]"
}
if {[llength [dict get $comparison missing]] + [llength [dict get $comparison changed]] > 0} {
    fail "flow: the routed netlist differs from the one that the column simulates"
}
lappend notes "kept gates: all [dict size $synthesised] synthesised gates with their own cells"

set added [dict get $comparison added]
if {[dict size $added] == 0} {
    lappend notes "added cells: none"
} else {
    set env(POWER_LIB) [dict get $settings TYPICAL_LIB_FILES]
    set env(POWER_ODB) [file join $results 6_final.odb]
    set env(POWER_SPEF) [file join $results 6_final.spef]
    set env(POWER_CELLS) [dict keys $added]
    set env(POWER_REPORT) [file join $work power_tt.rpt]
    run_logged [file join $work power_tt.log] openroad -no_init -exit [file join $root flow power.tcl]
    if {[catch {flow::instance_power [flow::read_report $env(POWER_REPORT)]} power]} {
        fail $power
    }
    lappend notes "added cells, supply current at tt, 1.8 V, 400 MHz from the typical Liberty\
        (clock nets at the clock's rate, other nets one transition a cycle):"
    dict for {name cell} $added {
        if {![dict exists $power $name]} {
            fail "flow: power report misses added cell $name"
        }
        lappend notes [format "added cell %s (%s): %.2f uA" $name $cell [expr {[dict get $power $name] / 1.8 * 1e6}]]
    }
}

# PRINT
puts "flow: ORFS ran in $seconds s, reports in $work"
foreach note $notes {
    puts "flow: $note"
}
puts [format "slack_slow_ns = %.3f" [dict get $slack slow]]
puts [format "slack_fast_ns = %.3f" [dict get $slack fast]]
puts "violations = $violations"
puts "unconstrained = $unconstrained"
puts "wire_nets_over_estimate = $over_estimate"
