package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches timed.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

proc case_table {name} {
    return [timed::read_table [timed::read_file [case $name] "case"]]
}

customMatch close {apply {{expected actual} {
    expr {[string is double -strict $actual] && abs($actual - $expected) <= 1e-6 * abs($expected) + 1e-9}
}}}

# Edges whose crossings are level / 100 ns after a start, on the table's levels
proc ramp {start {scale 1.0}} {
    lmap level $timed::levels {expr {$start + $scale * $level / 100.0}}
}

# POINTS
test timed-point-format {supply to two decimals and temperature whole} -body {
    list [timed::point tt 1.8 27] [timed::point ss 1.62 -40.0]
} -result {{tt 1.80 27} {ss 1.62 -40}}

test timed-point-garbled {a supply that is no number fails} -body {
    timed::point tt 1.8V 27
} -returnCodes error -match glob -result {*supply "1.8V" is no number*}

test timed-point-corner {a corner name with a space fails} -body {
    timed::point "t t" 1.8 27
} -returnCodes error -match glob -result {*corner name*}

# TABLE
test timed-table-lookup {two corners at the same supply and temperature are told apart} -body {
    set table [case_table phase_timing_known.txt]
    list [timed::crossing [timed::lookup $table ss 1.62 -40] wl0 rise] \
        [timed::crossing [timed::lookup $table sf 1.62 -40.0] wl0 rise]
} -result {5.40 6.40}

test timed-table-levels {each level gives its own crossing} -body {
    set edges [timed::lookup [case_table phase_timing_known.txt] ss 1.62 -40]
    list [timed::crossing $edges window rise 5] [timed::crossing $edges window rise 95]
} -result {4.00 4.80}

test timed-table-missing-point {a point that the table lacks fails} -body {
    timed::lookup [case_table phase_timing_known.txt] tt 1.62 -40
} -returnCodes error -match glob -result {*no phase timing at tt 1.62 -40*}

test timed-table-missing-edge {an edge that the table lacks fails} -body {
    timed::crossing [timed::lookup [case_table phase_timing_known.txt] ss 1.62 -40] sae rise
} -returnCodes error -match glob -result {*no sae rise*}

test timed-table-missing-level {a level that the table lacks fails} -body {
    timed::crossing [timed::lookup [case_table phase_timing_known.txt] ss 1.62 -40] wl0 rise 25
} -returnCodes error -match glob -result {*no 25% crossing*}

test timed-table-headless {a table without its generated first line fails} -body {
    case_table phase_timing_headless.txt
} -returnCodes error -match glob -result {*without its generated first line*}

test timed-table-short {a line with a crossing missing fails} -body {
    case_table phase_timing_short_line.txt
} -returnCodes error -match glob -result {*table line not understood*}

test timed-table-backwards {crossings out of order fail} -body {
    case_table phase_timing_backwards.txt
} -returnCodes error -match glob -result {*do not follow each other*}

test timed-table-twice {one edge given twice at one point fails} -body {
    case_table phase_timing_twice.txt
} -returnCodes error -match glob -result {*window rise given twice*}

test timed-table-garbled {a time that is no number fails} -body {
    case_table phase_timing_garbled.txt
} -returnCodes error -match glob -result {*"4.3O" is no number*}

# DRIVER INPUTS
test timed-edge-rise {a linear rise reaches the rails at its own slope} -body {
    set points [timed::edge_points rise [ramp 1.0]]
    list [lrange $points 0 3] [lrange $points end-1 end]
} -match glob -result {{1.0 0 1.05 0.05} {2.0 1}}

test timed-edge-fall {a fall runs from the supply to ground} -body {
    set points [timed::edge_points fall [ramp 1.0]]
    list [lrange $points 0 3] [lrange $points end-1 end]
} -result {{1.0 1 1.05 0.95} {2.0 0}}

test timed-source-line {each edge placed at e0 of the bench, levels in fractions of vdd} -body {
    set edges [dict create "window rise" [ramp 1.0] "window fall" [ramp 3.0 0.5]]
    set line [timed::source_line window 0 {rise fall} $edges]
    list [string match "vwindow window vss pwl( 0.0000n {0.00*vdd} 4.7500n {0.00*vdd}*" $line] \
        [string match "* 6.7500n {1.00*vdd} 7.2500n {0.00*vdd} )" $line]
} -result {1 1}

test timed-source-overlap {edges of one line that overlap fail} -body {
    set edges [dict create "window rise" [ramp 1.0] "window fall" [ramp 1.5]]
    timed::source_line window 0 {rise fall} $edges
} -returnCodes error -match glob -result {*edges of window overlap*}

test timed-source-level {a rise from a high line fails} -body {
    timed::source_line window 1 {rise} [dict create "window rise" [ramp 1.0]]
} -returnCodes error -match glob -result {*cannot rise from level 1*}

test timed-latest-first {the last crossing of the first edge is the latest} -body {
    timed::latest [dict create "a rise" [ramp 5.0] "b fall" [ramp 1.0]]
} -match close -result 5.95

test timed-latest-second {the last crossing of the second edge is the latest} -body {
    timed::latest [dict create "a rise" [ramp 1.0] "b fall" [ramp 5.0]]
} -match close -result 5.95

# DRIVER BLOCK
proc read_edges {} {
    set edges {}
    foreach {name start} {
        "window rise" 4.0 "window fall" 6.5 "window_delay1 rise" 5.0 "window_delay1 fall" 7.5
        "window_delay2 fall" 5.1 "window_delay2 rise" 7.6 "window_delay3 rise" 5.2
        "window_delay3 fall" 7.7 "groups_off_late fall" 5.5 "groups_off_late rise" 7.0
        "sense_count rise" 6.0 "pre_n rise" 4.2 "pre_n fall" 7.8 "az rise" 8.0
        "sae rise" 6.2 "sae fall" 7.6 "wl0 rise" 4.6
    } {
        dict set edges $name [ramp $start 0.1]
    }
    return $edges
}

test timed-drivers-times {read times at half supply after the bench's e0, the end 0.5 ns after sense enable's fall} -body {
    set text [timed::drivers [read_edges]]
    concat [regexp -line -inline {^\.param t_wordline=\S+$} $text] \
        [regexp -line -inline {^\.csparam t_sense=\S+$} $text] \
        [regexp -line -inline {^\.param t_sense_end=\S+$} $text]
} -result {{.param t_wordline=8.4000n} {.csparam t_sense=10.0000n} {.param t_sense_end=11.9450n}}

test timed-drivers-gates {the sequencer's output gates on their inputs} -body {
    set text [timed::drivers [read_edges]]
    list [regexp -line {^xsense_gate window_delay1 sense_count vss vss vdd vdd sae sky130_fd_sc_hd__and2_2$} $text] \
        [regexp -line {^vsense_count sense_count vss pwl\(} $text] \
        [regexp -line {^cwire_sae sae vss [0-9.]+f$} $text] [regexp -line {^csae sae vss 10f$} $text]
} -result {1 1 1 1}

test timed-drivers-missing {a table without a driver input fails} -body {
    timed::drivers [dict remove [read_edges] "sense_count rise"]
} -returnCodes error -match glob -result {*sense_count rise*}

# CORE NET NAMES AND DECKS
test timed-core-extracted {a flat core} -body {
    timed::flat_core [case model_core_extracted.spice]
} -result 1

test timed-core-schematic {a core of subcircuits} -body {
    timed::flat_core [case model_core_schematic.spice]
} -result 0

test timed-core-missing {a netlist without the core fails} -body {
    timed::flat_core [case model_header.spice]
} -returnCodes error -match glob -result {*no sense_core*}

test timed-deck-extracted {includes written out and inner names flattened} -body {
    set deck "title\nsave v(xdut.xsa.latl) v(xdut.inl)\n.include benches/bitline.inc\n.end\n"
    set text [timed::deck $deck head.spice [case model_core_extracted.spice] [read_edges]]
    list [string match "title\n.include head.spice\n*" $text] [regexp {v\(xdut\.xsa_latl\) v\(xdut\.inl\)} $text] \
        [regexp -line {^xload bl blb vdd vss cell_load$} $text] [regexp {\.include benches} $text]
} -result {1 1 1 0}

test timed-deck-schematic {inner names kept for a core of subcircuits} -body {
    set deck "title\nsave v(xdut.xsa.latl)\n.end\n"
    regexp {xdut\.xsa\.latl} [timed::deck $deck head.spice [case model_core_schematic.spice] [read_edges]]
} -result 1

test timed-run-outside {a run outside signoff fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set status [catch {timed::run benches/offset.sp} message]
    array set ::env $saved
    list $status $message
} -match glob -result {1 {*must run under signoff}}

cleanupTests
