namespace eval flow {}

proc flow::read_report {path} {
    if {![file isfile $path]} {
        error "flow: no report at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc flow::number {text what} {
    if {![string is double -strict $text] || [string tolower $text] in {nan inf -inf +inf}} {
        error "flow: unreadable $what \"$text\""
    }
    return $text
}

# WORST SLACK
# Worst setup (max) and hold (min) margin over the paths of an OpenSTA report.
# A latch that borrows time shows a slack of zero, so its margin is the borrow
# it has left (added to the slack, which is negative once the borrow runs out).
# A report whose worst path disagrees with its own worst-slack line is taken as
# cut short.
proc flow::slack_margins {text} {
    set starts [regexp -all -indices -inline {Startpoint:} $text]
    if {[llength $starts] == 0} {
        error "flow: timing report holds no path"
    }
    set worst [dict create max {} min {}]
    set raw [dict create max {} min {}]
    set ends [lmap index [lrange $starts 1 end] {expr {[lindex $index 0] - 1}}]
    lappend ends [string length $text]
    foreach start $starts end $ends {
        set block [string range $text [lindex $start 0] $end]
        if {![regexp {Path Type: (max|min)} $block -> type]} {
            error "flow: timing path without a path type"
        }
        if {![regexp -line {^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)} $block -> slack]} {
            error "flow: timing path without a slack"
        }
        set slack [number $slack slack]
        set margin $slack
        set has_max [regexp -line {^\s*max time borrow\s+(\S+)\s*$} $block -> most]
        set has_actual [regexp -line {^\s*actual time borrow\s+(\S+)\s*$} $block -> actual]
        if {$has_max != $has_actual} {
            error "flow: latch path with half of its borrowing lines"
        }
        if {$has_max} {
            set most [number $most "time borrow"]
            set actual [number $actual "time borrow"]
            if {$actual > 0} {
                set margin [expr {$slack + $most - $actual}]
            }
        }
        foreach {table value} [list worst $margin raw $slack] {
            set previous [dict get [set $table] $type]
            if {$previous eq "" || $value < $previous} {
                dict set $table $type $value
            }
        }
    }
    foreach type {max min} {
        if {[dict get $worst $type] eq ""} {
            error "flow: timing report holds no $type path"
        }
        if {![regexp -line "^worst slack $type (\\S+)\\s*$" $text -> stated]} {
            error "flow: timing report without its worst $type slack"
        }
        if {abs([number $stated "worst slack"] - [dict get $raw $type]) > 0.001} {
            error "flow: worst $type slack $stated differs from the worst path"
        }
    }
    return [dict create setup [dict get $worst max] hold [dict get $worst min]]
}

# UNCONSTRAINED ENDPOINTS
# Names that check_setup lists between the two lines that timing.tcl writes
# around it. An empty frame is zero.
proc flow::unconstrained_endpoints {text} {
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "begin unconstrained endpoints"} {
        error "flow: unconstrained endpoint report without its first line"
    }
    if {[llength $lines] < 2 || [lindex $lines end] ne "end unconstrained endpoints"} {
        error "flow: unconstrained endpoint report cut short"
    }
    set body [lrange $lines 1 end-1]
    if {[llength $body] == 0} {
        return {}
    }
    if {![regexp {^Warning: There (?:are|is) ([0-9]+) unconstrained endpoints?\.$} [lindex $body 0] -> count]} {
        error "flow: unconstrained endpoint line not understood: \"[lindex $body 0]\""
    }
    set names {}
    foreach line [lrange $body 1 end] {
        if {![regexp {^  (\S+)$} $line -> name]} {
            error "flow: unconstrained endpoint line not understood: \"$line\""
        }
        lappend names $name
    }
    if {[llength $names] != $count} {
        error "flow: unconstrained endpoint report gives $count endpoints and lists [llength $names]"
    }
    return $names
}

# ENDPOINT SLACKS
# Worst slack by endpoint from report_checks -format end. Every line must be
# a header, a rule or an endpoint.
proc flow::endpoint_slacks {text} {
    set slacks [dict create]
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {$line eq "" || [regexp {^(max_delay/setup|min_delay/hold) group \S+$} $line]
                || [regexp {^\s*Required\s+Actual$} $line] || [regexp {^Endpoint\s+Delay\s+Delay\s+Slack$} $line]
                || [regexp {^-+$} $line]} {
            continue
        }
        if {![regexp {^(\S+) \([^()]*\)\s+\S+\s+\S+\s+(\S+) \((?:MET|VIOLATED)\)$} $line -> name slack]} {
            error "flow: endpoint line not understood: \"$line\""
        }
        set slack [number $slack slack]
        if {![dict exists $slacks $name] || $slack < [dict get $slacks $name]} {
            dict set slacks $name $slack
        }
    }
    if {[dict size $slacks] == 0} {
        error "flow: endpoint report holds no endpoint"
    }
    return $slacks
}

# Least value of a dictionary and its key
proc flow::least {values} {
    if {[dict size $values] == 0} {
        error "flow: no value to compare"
    }
    set best {}
    dict for {key value} $values {
        if {$best eq "" || $value < [lindex $best 1]} {
            set best [list $key $value]
        }
    }
    return $best
}

# VIOLATIONS
proc flow::router_violations {text} {
    if {[string trim $text] eq ""} {
        return 0
    }
    set count [regexp -all -line {^\s*violation type:} $text]
    if {$count == 0} {
        error "flow: router DRC report holds no violation record"
    }
    return $count
}

proc flow::klayout_violations {text} {
    if {![regexp {<report-database>} $text] || ![regexp {</report-database>} $text]} {
        error "flow: KLayout DRC report is not a whole report database"
    }
    return [regexp -all {<item>} $text]
}

# Last count that a log line gives, such as the router's final total
proc flow::last_count {text pattern what} {
    set matches [regexp -all -inline -line $pattern $text]
    if {[llength $matches] == 0} {
        error "flow: log without $what"
    }
    set count [lindex $matches end]
    if {![string is digit -strict $count]} {
        error "flow: unreadable $what \"$count\""
    }
    return $count
}

proc flow::router_log_violations {text} {
    last_count $text {\[INFO DRT-0199\]\s+Number of violations = (\S+)\.} "the router's violation count"
}

proc flow::antenna_net_violations {text} {
    last_count $text {\[INFO ANT-0002\] Found (\S+) net violations} "the antenna check"
}

# KEPT GATES
# Kit cells of a Verilog netlist by instance, escaped names unescaped
proc flow::netlist_cells {text} {
    set cells [dict create]
    foreach {-> cell name} [regexp -all -inline -line {^\s*(sky130_\w+)\s+(\\\S+|\w+)\s*\(} $text] {
        dict set cells [string trimleft $name \\] $cell
    }
    if {[dict size $cells] == 0} {
        error "flow: netlist holds no kit cell"
    }
    return $cells
}

# Synthesised gates missing or changed in the routed netlist, and the cells added
proc flow::compare_cells {synthesised routed} {
    set missing {}
    set changed {}
    dict for {name cell} $synthesised {
        if {![dict exists $routed $name]} {
            lappend missing $name
        } elseif {[dict get $routed $name] ne $cell} {
            lappend changed "$name $cell [dict get $routed $name]"
        }
    }
    set added [dict filter $routed script {name cell} {expr {![dict exists $synthesised $name]}}]
    return [dict create missing $missing changed $changed added $added]
}

# POWER
# Total power in watts by instance, from report_power -instances, with the
# escapes of its instance names removed
proc flow::instance_power {text} {
    if {![regexp {Internal\s+Switching\s+Leakage\s+Total} $text]} {
        error "flow: power report without its header"
    }
    set power [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 5 || ![string is double -strict [lindex $words 0]]} {
            continue
        }
        foreach value [lrange $words 0 3] {
            number $value power
        }
        dict set power [string map {\\ {}} [lindex $words 4]] [lindex $words 3]
    }
    return $power
}
