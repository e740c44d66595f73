source [file join [file dirname [file normalize [info script]]] timed.tcl]

namespace eval phases {
    variable root $timed::root

    # Edges of a read of row 0 in the whole column: signal, node, edge and the
    # clock edge that it follows. The driver inputs come first, then the phase
    # lines that they make.
    variable column_edges {
        window          xcol.xseq.window          rise 3
        window          xcol.xseq.window          fall 5
        window_delay1   xcol.xseq.window_delay1   rise 3
        window_delay1   xcol.xseq.window_delay1   fall 5
        window_delay2   xcol.xseq.window_delay2   fall 3
        window_delay2   xcol.xseq.window_delay2   rise 5
        window_delay3   xcol.xseq.window_delay3   rise 3
        window_delay3   xcol.xseq.window_delay3   fall 5
        groups_off_late xcol.xseq.groups_off_late fall 3
        groups_off_late xcol.xseq.groups_off_late rise 4
        sense_count     xcol.xseq.sense_count     rise 4
        pre_n           xcol.pre_n                rise 3
        pre_n           xcol.pre_n                fall 5
        az              xcol.az                   fall 3
        az              xcol.az                   rise 5
        az_n            xcol.az_n                 rise 3
        az_n            xcol.az_n                 fall 5
        sae             xcol.sae                  rise 4
        sae             xcol.sae                  fall 5
        wl0             xcol.wl0                  rise 3
        wl0             xcol.wl0                  fall 4
    }

    # The phase lines that the drivers of a timed bench make, on its own nets
    variable drive_edges {
        pre_n pre_n rise 3
        pre_n pre_n fall 5
        az    az    fall 3
        az    az    rise 5
        az_n  az_n  rise 3
        az_n  az_n  fall 5
        sae   sae   rise 4
        sae   sae   fall 5
    }

    # e0 of the read in the column run, the first rising edge after reset
    variable column_e0_ns 8.75
}

# MEASURES
# Control lines that find the crossings of each edge after its clock edge and
# print them in ns after e0 as "edge SIGNAL EDGE TIME...", one time a level.
# A crossing that is not found leaves its preset, and the run quits.
proc phases::measures {edges e0_ns supply} {
    set text "let swing = v($supply)\[0\]\n"
    foreach {signal node edge slot} $edges {
        set after [format "%.6e" [expr {1e-9 * ($e0_ns + 1.25 * $slot)}]]
        set names {}
        foreach level $timed::levels {
            set fraction [format %.2f [expr {$edge eq "rise" ? $level / 100.0 : 1 - $level / 100.0}]]
            set name t_${signal}_${edge}_$level
            append text "let $name = -1\n"
            append text "let level = $fraction * swing\n"
            append text "meas tran $name when v($node)=\$&level $edge=1 td=$after\n"
            append text "if $name lt $after\n  echo \"phases: no $level% crossing of $signal $edge\"\n  quit 1\nend\n"
            append text "let $name = 1e9 * $name - $e0_ns\n"
            lappend names "\$&$name"
        }
        append text "echo \"edge $signal $edge [join $names { }]\"\n"
    }
    return $text
}

# Edges printed by a run, as a dict from "signal edge" to the three times
proc phases::read_edges {text where} {
    set edges {}
    foreach line [split $text \n] {
        if {![string match "edge *" $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3 + [llength $timed::levels]} {
            error "phases: edge line not understood in $where: \"$line\""
        }
        set edges [timed::add_edge $edges [lindex $words 1] [lindex $words 2] [lrange $words 3 end] $where]
    }
    return $edges
}

# Every edge of a list must be there
proc phases::complete {edges list where} {
    foreach {signal node edge slot} $list {
        if {![dict exists $edges "$signal $edge"]} {
            error "phases: no $signal $edge in $where"
        }
    }
}

# DECKS
# A read of row 0, which holds a 1, in the whole column, as the column bench
# clocks it
proc phases::column_deck {header netlist} {
    variable root
    variable column_edges
    variable column_e0_ns
    set text "cansense phases: edges of one read in the whole column\n"
    append text ".include $header\n.include $netlist\n"
    append text ".include [file join $root spice column.spice]\n"
    append text ".include [file join $root build spice sequencer.spice]\n"
    append text {
* SUPPLY, CLOCK AND INPUTS
vsupply vdd 0 {vdd}
vss vss 0 0
vclk clk_source 0 pulse(0 {vdd} 1.25n 60p 60p 1.19n 2.5n)
vrst rst_n_source 0 pwl(0 0 7.9n 0 7.98n {vdd})
rclk clk_source clk 1k
rrst rst_n_source rst_n 1k
rrow0 row0 0 1k
rrow1 row1 0 1k
rrow2 row2 0 1k
rrow3 row3 0 1k
rwrite write_en 0 1k
rdata data_in 0 1k

xcol clk rst_n row3 row2 row1 row0 write_en data_in data_out vdd vdd vdd vdd vdd vdd vss column
cdata_out data_out 0 10f
.ic v(xcol.xcell0.q)={vdd} v(xcol.xcell0.qb)=0

.control
set num_threads=1
}
    set nodes {}
    foreach {signal node edge slot} $column_edges {
        if {"v($node)" ni $nodes} {
            lappend nodes "v($node)"
        }
    }
    append text "save v(vdd) [join $nodes { }]\n"
    append text "tran 10p 20n\n"
    append text [measures $column_edges $column_e0_ns vdd]
    append text "quit 0\n.endc\n.end\n"
    return $text
}

# The drivers of the timed benches, from the edges of the column run, on the
# phase lines' own loads
proc phases::drive_deck {header netlist edges} {
    variable root
    variable drive_edges
    set text [timed::read_file [file join $root benches phase_drive.sp] "drive deck"]
    set text [string map [list @MEASURES@ [measures $drive_edges $timed::e0_ns vdd]] $text]
    return [timed::deck $text $header $netlist $edges]
}

# COMPARISONS
# The largest difference in ps between two sets of edges, over the edges of a
# list and the crossings given, with where it is
proc phases::worst_difference {list reference edges levels} {
    set worst -1
    set where ""
    foreach {signal node edge slot} $list {
        foreach level $levels {
            set difference [expr {1e3 * abs([timed::crossing $edges $signal $edge $level]
                - [timed::crossing $reference $signal $edge $level])}]
            if {$difference > $worst} {
                set worst $difference
                set where "$signal $edge at $level%"
            }
        }
    }
    if {$worst < 0} {
        error "phases: no edge to compare"
    }
    return [list $worst $where]
}

# TABLE LINES
proc phases::table_lines {point edges list} {
    set lines {}
    foreach {signal node edge slot} $list {
        set times [lmap time [dict get $edges "$signal $edge"] {format %.4f $time}]
        lappend lines "$point $signal $edge [join $times { }]"
    }
    return $lines
}

# The table from the logs of the phases bench, one point a log
proc phases::table {logs} {
    variable column_edges
    set lines [list "# Generated by benches/phases.tcl (make phase-timing) from the phases bench at each point."]
    lappend lines "# corner vdd temp signal edge, then the times in ns after e0 of a read of row 0 in the whole"
    lappend lines "# column at which the edge crosses [join $timed::levels {%, }]% of its swing."
    set points {}
    foreach log $logs {
        set text [timed::read_file $log "phases log"]
        set rows [regexp -all -inline -line {^timing (.*)$} $text]
        if {[llength $rows] == 0} {
            error "phases: no timing line in $log"
        }
        set point ""
        set edges {}
        foreach {- row} $rows {
            set words [regexp -all -inline {\S+} $row]
            if {[llength $words] != 5 + [llength $timed::levels]} {
                error "phases: timing line not understood in $log: \"$row\""
            }
            set this [timed::point {*}[lrange $words 0 2]]
            if {$point ne "" && $this ne $point} {
                error "phases: two points in $log"
            }
            set point $this
            set edges [timed::add_edge $edges [lindex $words 3] [lindex $words 4] [lrange $words 5 end] $log]
        }
        if {$point in $points} {
            error "phases: two logs of $point"
        }
        lappend points $point
        complete $edges $column_edges $log
        lappend lines {*}[table_lines $point $edges $column_edges]
    }
    return [join $lines \n]\n
}

# BENCH
# The column's read at the corner that signoff gives, its timing lines for the
# table, its difference from the committed table, and the drivers of the timed
# benches against it.
proc phases::run_deck {directory name text} {
    timed::write_text [file join $directory $name.sp] $text
    set status [catch {exec ngspice -b [file join $directory $name.sp] 2>@1} output]
    timed::write_text [file join $directory $name.log] $output
    if {$status} {
        error "phases: ngspice failed on $name.sp:\n[join [lrange [split $output \n] end-5 end] \n]"
    }
    return $output
}

proc phases::bench {} {
    variable column_edges
    variable drive_edges
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "phases: $name is not set, so the bench must run under signoff"
        }
    }
    set directory $::env(SIGNOFF_DIR)
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set point [timed::point $::env(SIGNOFF_CORNER) $::env(SIGNOFF_VDD) $::env(SIGNOFF_TEMP)]

    set column [read_edges [run_deck $directory column [column_deck $header $netlist]] column.log]
    complete $column $column_edges column.log
    foreach line [table_lines $point $column $column_edges] {
        puts "timing $line"
    }
    puts [format "kick_to_autozero_ns = %.4f" \
        [expr {[timed::crossing $column az rise] - [timed::crossing $column sae fall]}]]

    set drive [read_edges [run_deck $directory drive [drive_deck $header $netlist $column]] drive.log]
    complete $drive $drive_edges drive.log
    lassign [worst_difference $drive_edges $column $drive {50}] drive_error where
    puts "Largest difference of the timed benches' phase lines from the column: $where."
    puts [format "drive_error_ps = %.2f" $drive_error]

    set table [timed::read_table [timed::read_file $timed::table "phase timing table"]]
    lassign [worst_difference $column_edges [timed::lookup $table {*}$point] $column $timed::levels] table_error where
    puts "Largest difference from the committed table: $where."
    puts [format "table_error_ps = %.2f" $table_error]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh benches/phases.tcl bench | table LOG..."
    set command [lindex $argv 0]
    if {$command eq "bench" && [llength $argv] == 1} {
        if {[catch {phases::bench} message]} {
            puts stderr $message
            exit 1
        }
    } elseif {$command eq "table" && [llength $argv] > 1} {
        if {[catch {phases::table [lrange $argv 1 end]} text]} {
            puts stderr $text
            exit 1
        }
        puts -nonewline $text
    } else {
        puts stderr $usage
        exit 2
    }
}
