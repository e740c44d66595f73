package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches plates.tcl]

proc case {name} {
    return [file join $::root tests cases $name.spice]
}

proc figure {name capacitors key} {
    dict get [plates::measure [plates::load [case $name] core] $capacitors] $key
}

customMatch close {apply {{expected actual} {
    expr {[string is double -strict $actual] && abs($actual - $expected) <= 0.001 * abs($expected) + 1e-9}
}}}

# KNOWN ANSWERS
test plates-known-worst {the worse capacitor, with f, p and exponent values summed per net} -body {
    figure plates_known {bl inl blb inr} mismatch_pct
} -match close -result 9.5238

test plates-known-equal {plates equal to ground read 0} -body {
    figure plates_known {bl inl blb inr} bl_inl_mismatch_pct
} -match close -result 0.0

test plates-known-ground {substrate and vss both count as ground} -body {
    figure plates_known {bl inl blb inr} inl_ground_ff
} -match close -result 4.0

test plates-known-supply {coupling to vdd is reported apart} -body {
    figure plates_known {bl inl blb inr} inr_vdd_ff
} -match close -result 0.7

test plates-known-signal {coupling to a signal net is reported apart, the partner plate is not} -body {
    figure plates_known {bl inl blb inr} inl_signal_ff
} -match close -result 1.2

# WORST OF TWO, BOTH ORDERS
test plates-right-worse {the right capacitor is worse} -body {
    figure plates_right_worse {bl inl blb inr} mismatch_pct
} -match close -result 6.0

test plates-left-worse {the left capacitor is worse and its larger plate is the other one} -body {
    figure plates_left_worse {bl inl blb inr} mismatch_pct
} -match close -result 6.0

test plates-left-worse-other {the better capacitor keeps its own figure} -body {
    figure plates_left_worse {bl inl blb inr} blb_inr_mismatch_pct
} -match close -result 1.98

# SIGNAL COUPLING
test plates-signal-hides {coupling to a signal net does not count as ground} -body {
    figure plates_signal_hides {bl inl blb inr} mismatch_pct
} -match close -result 10.526

# FAILURES
test plates-missing {a missing netlist fails} -body {
    plates::load [file join $root tests cases no_such_netlist.spice] core
} -returnCodes error -match glob -result {plates: no netlist at *}

test plates-garbled {a capacitor line without its value fails} -body {
    plates::load [case plates_garbled] core
} -returnCodes error -match glob -result {plates: unparsed capacitor line *}

test plates-bad-value {a value that is no number fails} -body {
    plates::load [case plates_bad_value] core
} -returnCodes error -match glob -result {plates: unparsed capacitance "4x0f"}

test plates-no-cell {a netlist without the cell fails} -body {
    plates::load [case plates_known] sense_core
} -returnCodes error -match glob -result {plates: no subcircuit sense_core in *}

test plates-no-ground {a plate without capacitance to ground fails} -body {
    plates::measure [plates::load [case plates_no_ground] core] {bl inl}
} -returnCodes error -result {plates: plate net bl has no capacitance to ground}

test plates-no-plate {a plate net with no capacitor at all fails} -body {
    plates::measure [plates::load [case plates_known] core] {bl missing}
} -returnCodes error -result {plates: no capacitor on plate net missing}

cleanupTests
