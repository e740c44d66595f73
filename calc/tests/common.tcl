package require tcltest
namespace import ::tcltest::*

set testRoot [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $testRoot calc fingercap.tcl]

# Expected value is {reference relative-tolerance}
customMatch relative {apply {{expected actual} {
    lassign $expected reference tolerance
    expr {[string is double -strict $actual] && abs($actual - $reference) <= $tolerance * abs($reference)}
}}}
