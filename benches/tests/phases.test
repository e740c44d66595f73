package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches phases.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

customMatch close {apply {{expected actual} {
    expr {[string is double -strict $actual] && abs($actual - $expected) <= 1e-6 * abs($expected) + 1e-9}
}}}

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] phases_test_[pid]]
file mkdir $scratch

# Crossings level / 100 ns after a start, on the table's levels
proc ramp {start} {
    lmap level $timed::levels {format %.4f [expr {$start + $level / 100.0}]}
}

# The timing lines of a whole column log, each edge one ns after the one before
proc column_log {point {leave_out {}}} {
    set lines {}
    set start 1.0
    foreach {signal node edge slot} $phases::column_edges {
        if {"$signal $edge" ne $leave_out} {
            lappend lines "timing $point $signal $edge [join [ramp $start] { }]"
        }
        set start [expr {$start + 1.0}]
    }
    set path [file join $::scratch [string map {" " _} "$point $leave_out"].log]
    timed::write_text $path "kick_to_autozero_ns = 0.2\n[join $lines \n]\n"
    return $path
}

# MEASURES
test phases-measures-levels {each level a fraction of the swing, after the clock edge} -body {
    set text [phases::measures {sae xcol.sae fall 5} 8.75 vdd]
    list [regexp -line {^let level = 0.95 \* swing$} $text] [regexp -line {^let level = 0.05 \* swing$} $text] \
        [regexp -line {^meas tran t_sae_fall_50 when v\(xcol.sae\)=\$&level fall=1 td=1.500000e-08$} $text] \
        [regexp -line {^let t_sae_fall_50 = 1e9 \* t_sae_fall_50 - 8.75$} $text]
} -result {1 1 1 1}

test phases-measures-missing {a crossing that is not found ends the run} -body {
    regexp {if t_az_rise_5 lt 1.250000e-08\n  echo "phases: no 5% crossing of az rise"\n  quit 1} \
        [phases::measures {az xcol.az rise 3} 8.75 vdd]
} -result 1

# EDGES OF A RUN
test phases-edges-known {edge lines of a log, other lines left out} -body {
    set edges [phases::read_edges [timed::read_file [case phases_drive_known.log] log] known]
    list [dict size $edges] [timed::crossing $edges sae fall 50]
} -result {2 7.40}

test phases-edges-garbled {an edge line with a crossing missing fails} -body {
    phases::read_edges [timed::read_file [case phases_drive_garbled.log] log] garbled
} -returnCodes error -match glob -result {*edge line not understood in garbled*}

test phases-complete-missing {an edge of the list missing from a run fails} -body {
    set edges [phases::read_edges [timed::read_file [case phases_drive_known.log] log] known]
    phases::complete $edges $phases::drive_edges known
} -returnCodes error -match glob -result {*no pre_n rise in known*}

# DIFFERENCES
test phases-worst-second {the larger difference of the second edge, in ps} -body {
    set reference [dict create "a rise" [ramp 1.0] "b fall" [ramp 2.0]]
    set edges [dict create "a rise" [ramp 1.001] "b fall" [ramp 1.997]]
    lassign [phases::worst_difference {a n rise 0 b n fall 0} $reference $edges {50}] worst where
    list [format %.3f $worst] $where
} -result {3.000 {b fall at 50%}}

test phases-worst-first {the larger difference of the first edge, in ps} -body {
    set reference [dict create "a rise" [ramp 1.0] "b fall" [ramp 2.0]]
    set edges [dict create "a rise" [ramp 0.997] "b fall" [ramp 2.001]]
    lassign [phases::worst_difference {a n rise 0 b n fall 0} $reference $edges {50}] worst where
    list [format %.3f $worst] $where
} -result {3.000 {a rise at 50%}}

test phases-worst-level {only the levels asked for are compared} -body {
    set reference [dict create "a rise" [ramp 1.0]]
    set edges [dict create "a rise" [lreplace [ramp 1.0] 0 0 0.9]]
    list [lindex [phases::worst_difference {a n rise 0} $reference $edges {50}] 0] \
        [lindex [phases::worst_difference {a n rise 0} $reference $edges $timed::levels] 1]
} -match glob -result {0.0 {a rise at 5%}}

# TABLE
test phases-table-points {one block of lines a point, read back as written} -body {
    set text [phases::table [list [column_log "ss 1.62 -40"] [column_log "sf 1.62 -40"]]]
    set table [timed::read_table $text]
    set position [lsearch -exact [lmap {signal node edge slot} $phases::column_edges {string cat $signal $edge}] saefall]
    list [lsort [dict keys $table]] \
        [expr {[timed::crossing [timed::lookup $table sf 1.62 -40] sae fall 50] - $position}]
} -result {{{sf 1.62 -40} {ss 1.62 -40}} 1.5}

test phases-table-twice {two logs of one point fail} -body {
    phases::table [list [column_log "ss 1.62 -40"] [column_log "ss 1.62 -40.0"]]
} -returnCodes error -match glob -result {*two logs of ss 1.62 -40*}

test phases-table-incomplete {a log without one of the column's edges fails} -body {
    phases::table [list [column_log "ss 1.62 -40" "sae fall"]]
} -returnCodes error -match glob -result {*no sae fall in*}

test phases-table-empty {a log without timing lines fails} -body {
    phases::table [list [case phases_drive_known.log]]
} -returnCodes error -match glob -result {*no timing line*}

test phases-bench-outside {the bench outside signoff fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set status [catch {phases::bench} message]
    array set ::env $saved
    list $status $message
} -match glob -result {1 {*must run under signoff}}

file delete -force $scratch
cleanupTests
