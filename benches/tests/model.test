package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches model.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

proc case_figures {name} {
    set channel [open [case $name] r]
    set text [read $channel]
    close $channel
    return [model::figures $text]
}

customMatch close {apply {{expected actual} {
    expr {[string is double -strict $actual] && abs($actual - $expected) <= 0.001 * abs($expected) + 1e-9}
}}}

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] model_test_[pid]]
file mkdir $scratch

# LOG FIGURES
test model-figures-ngspice {a figure printed by echo and one printed by meas, with padding} -body {
    set figures [case_figures model_phases.log]
    list [model::figure $figures wordline_to_sense_ns] [model::figure $figures wordline]
} -result {1.06043 1.325835e-08}

test model-figures-series {repeated names keep their order} -body {
    model::series [case_figures model_bitline.log] discharge_split_mv
} -result {0 100 280 420}

test model-figures-garbled {a figure that is no number fails} -body {
    case_figures model_garbled.log
} -returnCodes error -match glob -result {*wordline_to_sense_ns is not a number*}

test model-figures-nan {a nan left by a failed measure fails} -body {
    case_figures model_failed.log
} -returnCodes error -match glob -result {*threshold_none_mv is not a number*}

test model-figure-missing {a figure that was not printed fails} -body {
    model::figure [case_figures model_phases.log] sense_width_ps
} -returnCodes error -match glob -result {*sense_width_ps was not printed*}

test model-figure-repeated {a single figure printed twice fails} -body {
    model::figure [case_figures model_bitline.log] discharge_time_ns
} -returnCodes error -match glob -result {*printed 4 times*}

# INTERPOLATION
test model-interpolate-known {halfway between two points} -body {
    model::interpolate {0 0.5 1 1.5} {0 100 280 420} 0.75
} -match close -result 190.0

test model-interpolate-end {the last point itself} -body {
    model::interpolate {0 0.5 1 1.5} {0 100 280 420} 1.5
} -match close -result 420.0

test model-interpolate-integers {integer points still give a fraction} -body {
    model::interpolate {0 2} {0 1} 1
} -match close -result 0.5

test model-interpolate-outside {a point outside the table fails} -body {
    model::interpolate {0 0.5 1 1.5} {0 100 280 420} 1.6
} -returnCodes error -match glob -result {*outside the table*}

test model-interpolate-falling {abscissas that fall fail} -body {
    model::interpolate {0 1 0.5} {0 280 100} 0.75
} -returnCodes error -match glob -result {*do not rise*}

# WORST AND SPREAD
test model-worst-second {the later value is worse} -body {
    model::worst {1.7455 1.7970}
} -result 1.7970

test model-worst-first {the earlier value is worse} -body {
    model::worst {1.7970 1.7455}
} -result 1.7970

test model-worst-empty {no value fails} -body {
    model::worst {}
} -returnCodes error -match glob -result {*no value*}

test model-spread-known {mean and sample sigma} -body {
    lassign [model::spread {1 2 3 4}] mean sigma
    list [format %.5f $mean] [format %.5f $sigma]
} -result {2.50000 1.29099}

test model-spread-one {one sample has no sigma} -body {
    model::spread {1.0}
} -returnCodes error -match glob -result {*two or more samples*}

# FAILURE COUNT AND READ ERROR
test model-failures-counted {16 failures in 100000 draws} -body {
    model::failure_ppm 16 100000
} -result {160.0 0}

test model-failures-bound {no failure gives the bound 3/N, never zero} -body {
    model::failure_ppm 0 100000
} -result {30.0 1}

test model-failures-garbled {a count that is no integer fails} -body {
    model::failure_ppm 1.5 100000
} -returnCodes error -match glob -result {*no count*}

test model-failures-too-many {more failures than draws fails} -body {
    model::failure_ppm 12 10
} -returnCodes error -match glob -result {*no count*}

test model-error-slow {a model slower than the transistors} -body {
    model::read_error_pct 1.797 1.763
} -match close -result 1.92853

test model-error-fast {a model faster by the same time reads the same error} -body {
    model::read_error_pct 1.729 1.763
} -match close -result 1.92853

test model-error-zero {a transistor time of zero fails} -body {
    model::read_error_pct 1.797 0
} -returnCodes error -match glob -result {*must be positive*}

# PARAMETERS FROM BLOCK RUNS
proc known_parameters {{decision model_decision.log}} {
    model::parameters [case_figures model_phases.log] [case_figures model_bitline.log] \
        [case_figures $decision] [case_figures model_threshold.log] \
        [list [case_figures model_threshold_a.log] [case_figures model_threshold_b.log]] tt test
}

test model-parameters-rate {split at the wordline-to-sense time over that time} -body {
    dict get [known_parameters] rate
} -match close -result [expr {(280 + 140 * 0.06043 / 0.5) / 1.06043}]

test model-parameters-early-wordline {a wordline that falls before sense enable sets the rate's time} -body {
    set model [model::parameters [case_figures model_phases_early_wordline.log] \
        [case_figures model_bitline.log] [case_figures model_decision.log] \
        [case_figures model_threshold.log] \
        [list [case_figures model_threshold_a.log] [case_figures model_threshold_b.log]] tt test]
    list [dict get $model rate] [regexp -line {^wordline_width_ns 0.50000$} [dict get $model text]]
} -result {200.0 1}

test model-phase-figures {wordline to sense enable and both widths at half supply} -body {
    set edges [dict create "wl0 rise" [lrepeat 11 0] "wl0 fall" [lrepeat 11 0] \
        "sae rise" [lrepeat 11 0] "sae fall" [lrepeat 11 0]]
    foreach {name time} {"wl0 rise" 5.0 "wl0 fall" 6.25 "sae rise" 6.5 "sae fall" 7.75} {
        dict set edges $name [lreplace [dict get $edges $name] 5 5 $time]
    }
    set figures [model::phase_figures $edges]
    list [model::figure $figures wordline_to_sense_ns] [model::figure $figures wordline_width_ns] \
        [model::figure $figures sense_width_ns]
} -result {1.5 1.25 1.25}

test model-parameters-offset {nominal threshold as the mean, sigma from the samples} -body {
    set model [known_parameters]
    list [dict get $model offset] [format %.5f [dict get $model offset_sigma]]
} -result {0.5 1.41421}

test model-parameters-bounce {threshold shift per millivolt, with its sign} -body {
    set model [known_parameters]
    list [format %.4f [dict get $model sensitivity]] [format %.5f [dict get $model sensitivity_sigma]]
} -result {-0.0020 0.00424}

test model-parameters-gain {gain from the slope of the two smallest reads of 1} -body {
    dict get [known_parameters] gain
} -match close -result [expr {880.0 / 298.0}]

test model-parameters-table {decision lines sorted by input, ones first} -body {
    lrange [split [dict get [known_parameters] text] \n] end-4 end-1
} -result {{decision 1 2.00000 20.0000 0.80000 0.10000} {decision 1 300.00000 900.0000 0.60000 0.10000} {decision 0 2.00000 22.0000 0.70000 0.12000} {decision 0 300.00000 910.0000 0.55000 0.12000}}

test model-parameters-short {a decision run cut short fails} -body {
    known_parameters model_decision_short.log
} -returnCodes error -match glob -result {*unequal lists*}

# HEADERS AND NETS
test model-header-mismatch {mismatch on and the seed replaced} -body {
    set path [file join $scratch header.spice]
    model::mismatch_header [case model_header.spice] 105 $path
    set channel [open $path r]
    set text [read $channel]
    close $channel
    list [regexp -line {^\.param MC_MM_SWITCH=1$} $text] [regexp -line {^\.option seed=105$} $text] \
        [regexp -line {seed=1\s*$} $text]
} -result {1 1 0}

test model-header-no-seed {a header without its seed option fails} -body {
    model::mismatch_header [case model_header_no_seed.spice] 105 [file join $scratch header.spice]
} -returnCodes error -match glob -result {*no seed option*}

test model-nets-extracted {flat names in the extraction} -body {
    set nets [model::core_nets [case model_core_extracted.spice]]
    list [dict get $nets latl] [dict get $nets outr]
} -result {xdut.xsa_latl xdut.outr}

test model-nets-schematic {hierarchical names in the schematic} -body {
    set nets [model::core_nets [case model_core_schematic.spice]]
    list [dict get $nets latr] [dict get $nets outl]
} -result {xdut.xsa.latr xdut.outl}

test model-nets-missing {a netlist without the core fails} -body {
    model::core_nets [case model_header.spice]
} -returnCodes error -match glob -result {*no sense_core*}

# SIMULATION
test model-simulate-missing-deck {a deck that does not exist fails} -body {
    model::simulate $scratch {no_such_deck}
} -returnCodes error -match glob -result {*ngspice failed on no_such_deck*}

# MODEL IN ICARUS
proc failures {params splits} {
    set figures [model::figures [model::icarus $::scratch failrate [list \
        +read_path=[case $params] +draws=3 +bounce_mv=100 +splits_mv=$splits]]]
    list [model::series $figures failures_one] [model::series $figures failures_zero]
}

test model-icarus-read-times {wordline to sense enable, StrongARM and latch add up, per value} -body {
    set figures [model::figures [model::icarus $scratch read_once [list +read_path=[case model_known.params]]]]
    list [model::figure $figures model_read_one_ns] [model::figure $figures model_read_zero_ns] \
        [model::figure $figures model_split_one_mv]
} -result {1.70000 1.67000 300.0000}

test model-icarus-early-wordline {a wordline that falls before sense enable stops the split} -body {
    set figures [model::figures [model::icarus $scratch read_once [list +read_path=[case model_early_wordline.params]]]]
    model::figure $figures model_split_one_mv
} -result 150.0000

test model-icarus-sequence {unknown at start, a read, a write, a hold, a short sense and an empty read} -body {
    set sources [list [file join $root model read_path_pkg.sv] [file join $root model read_path.sv] \
        [case model_sequence_tb.sv]]
    set binary [file join $scratch sequence.vvp]
    exec iverilog -g2012 -o $binary {*}$sources 2>@1
    set figures [model::figures [exec vvp -n $binary +read_path=[case model_known.params] 2>@1]]
    lmap name {start read_one write held_zero short_sense no_split} {model::figure $figures state_$name}
} -result {2 1 2 0 2 2}

test model-icarus-passes {a matched sense amplifier reads 10 mV and 300 mV} -body {
    failures model_known.params 10,300
} -result {{0 0} {0 0}}

test model-icarus-offset {a threshold of +12 mV fails every read of 1 at 10 mV} -body {
    failures model_offset_high.params 10,300
} -result {{3 0} {0 0}}

test model-icarus-bounce {bounce that moves the threshold to -11.5 mV fails every read of 0 at 10 mV} -body {
    failures model_bounce_low.params 10,300
} -result {{0 0} {3 0}}

test model-icarus-late {a decision that ends after sense enable falls fails} -body {
    failures model_short_sense.params 10,300
} -result {{3 0} {0 0}}

test model-icarus-garbled {a garbled decision line fails} -body {
    failures model_garbled.params 10
} -returnCodes error -match glob -result {*garbled decision line*}

test model-icarus-missing {a parameter file without the sense width fails} -body {
    failures model_missing.params 10
} -returnCodes error -match glob -result {*lacks a parameter*}

# FAILURE-RATE TABLE
source [file join $root model failrate.tcl]

proc count_text {name} {
    set channel [open [case $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test model-failrate-counts {splits paired with their failure counts} -body {
    failrate::counts [count_text model_counts.txt] 100000 1
} -result {2.0000 16 10.0000 0}

test model-failrate-draws {a count of other draws than asked fails} -body {
    failrate::counts [count_text model_counts.txt] 1000000 1
} -returnCodes error -match glob -result {*other draws or another seed*}

test model-failrate-cut {a count cut short fails} -body {
    failrate::counts [count_text model_counts_cut.txt] 100000 1
} -returnCodes error -match glob -result {*unequal lists*}

test model-failrate-table {a counted rate, and a bound where no read failed} -body {
    lrange [split [failrate::table [list tt [failrate::counts [count_text model_counts.txt] 100000 1]] \
        100000 1 100] \n] 5 6
} -result {tt,2,100000,1,100,16,160,0 tt,10,100000,1,100,0,30,1}

file delete -force $scratch
cleanupTests
