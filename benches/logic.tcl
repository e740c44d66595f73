namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tests {sequencer_tb sequencer_reset_tb}
    variable views {rtl netlist}
    variable sources {model/read_path_pkg.sv model/read_path.sv tb/column.sv}
    variable parameters tests/cases/read_path_tt.params
    variable seed 1
}

# Sequencer files and defines of a view. The netlist is the one that the
# transistor column simulates and the flow routes, behind the RTL's ports.
proc logic::view {name} {
    switch -- $name {
        rtl {
            return [list rtl/sequencer.sv {}]
        }
        netlist {
            return [list {build/synth/sequencer.v tb/sequencer_gates.sv} -DSEQUENCER=sequencer_gates]
        }
        default {
            error "logic: no view $name"
        }
    }
}

# A netlist older than its RTL would pass the RTL's old self
proc logic::check_netlist {netlist rtl} {
    if {![file isfile $netlist]} {
        error "logic: no synthesised netlist at $netlist (make all builds it)"
    }
    if {[file mtime $netlist] < [file mtime $rtl]} {
        error "logic: $netlist is older than $rtl (make all rebuilds it)"
    }
}

# Sums of the counts of every view
proc logic::totals {counts} {
    set failures 0
    set unknowns 0
    dict for {name count} $counts {
        incr failures [dict get $count failures]
        incr unknowns [dict get $count unknowns]
    }
    return [dict create failures $failures unknowns $unknowns]
}

# Count printed exactly once as "NAME = N" in a simulation's output
proc logic::count {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(.*?)\s*$} $line -> key value] && $key eq $name} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "logic: no $name count"
    }
    if {[llength $values] > 1} {
        error "logic: $name printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {![regexp {^[0-9]+$} $value]} {
        error "logic: unparsed $name count \"$value\""
    }
    scan $value %d number
    return $number
}

proc logic::read_log {path} {
    if {![file readable $path]} {
        error "logic: no simulation log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc logic::need {path} {
    if {![file readable $path]} {
        error "logic: missing $path"
    }
    return $path
}

# Kit models of the standard cells, functional, with no power pins. Their latch and
# register primitives take UNIT_DELAY, set to 0.1 ns, inside the 0.25 ns that the
# testbenches allow a phase line to settle after each clock edge.
proc logic::kit_models {} {
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    set folder [file join $pdk_root $pdk libs.ref sky130_fd_sc_hd verilog]
    return [list [need [file join $folder primitives.v]] [need [file join $folder sky130_fd_sc_hd.v]]]
}

proc logic::compile {top view folder} {
    variable root
    variable sources
    lassign [logic::view $view] sequencer defines
    set files [kit_models]
    foreach source [concat $sequencer $sources tb/$top.sv] {
        lappend files [need [file join $root $source]]
    }
    set image [file join $folder $top.vvp]
    set log [file join $folder $top.compile.log]
    if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 {*}$defines -s $top -o $image {*}$files >& $log}]} {
        error "logic: iverilog failed on $top ($view):\n[read_log $log]"
    }
    return $image
}

proc logic::simulate {top image folder} {
    variable root
    variable parameters
    variable seed
    set log [file join $folder $top.log]
    set arguments [list +read_path=[need [file join $root $parameters]] +read_path_seed=$seed +seed=$seed]
    if {[catch {exec vvp -n $image {*}$arguments >& $log}]} {
        error "logic: vvp failed on $top:\n[read_log $log]"
    }
    return [read_log $log]
}

# MAIN
# tclsh benches/logic.tcl, in $SIGNOFF_DIR or build/logic
if {[info script] eq $::argv0} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $logic::root build logic]
    }
    set counts [dict create]
    set logs {}
    if {[catch {
        logic::check_netlist [file join $logic::root build synth sequencer.v] [file join $logic::root rtl sequencer.sv]
        foreach view $logic::views {
            set view_folder [file join $folder $view]
            file mkdir $view_folder
            set bench [logic::simulate sequencer_tb [logic::compile sequencer_tb $view $view_folder] $view_folder]
            set reset [logic::simulate sequencer_reset_tb [logic::compile sequencer_reset_tb $view $view_folder] \
                $view_folder]
            dict set counts $view failures [expr {[logic::count $bench failures] + [logic::count $reset failures]}]
            dict set counts $view unknowns [logic::count $reset unknowns]
            lappend logs "$view bench" $bench "$view reset" $reset
        }
        set totals [logic::totals $counts]
    } message]} {
        puts stderr $message
        exit 1
    }

    # Failure lines and the count of each trial, with no figure of their own
    foreach {name text} $logs {
        foreach line [split $text \n] {
            if {[string match FAIL* $line] || [string match release* $line] || [string match accesses* $line]} {
                puts "$name: $line"
            }
        }
    }
    dict for {view count} $counts {
        puts "$view: [dict get $count failures] failures, [dict get $count unknowns] unknowns"
    }
    puts "failures = [dict get $totals failures]"
    puts "unknowns = [dict get $totals unknowns]"
}
