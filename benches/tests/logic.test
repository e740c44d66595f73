package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches logic.tcl]

proc log_of {name} {
    logic::read_log [file join $::root tests cases $name.log]
}

# KNOWN ANSWERS
test logic-bench-failures {the count after the failure lines of the bench} -body {
    logic::count [log_of logic_bench] failures
} -result 268

test logic-reset-unknowns {the total after the count of each release} -body {
    logic::count [log_of logic_reset] unknowns
} -result 464

test logic-reset-failures {a count of zero is read as zero} -body {
    logic::count [log_of logic_reset] failures
} -result 0

# BOTH ORDERS
test logic-swapped-failures {failures printed ahead of unknowns} -body {
    logic::count [log_of logic_swapped] failures
} -result 5

test logic-swapped-unknowns {unknowns printed after failures} -body {
    logic::count [log_of logic_swapped] unknowns
} -result 12

# FAILURES
test logic-bench-no-unknowns {the bench prints no unknowns, so asking for them fails} -body {
    logic::count [log_of logic_bench] unknowns
} -returnCodes error -result {logic: no unknowns count}

test logic-missing {a log cut off before its counts fails} -body {
    logic::count [log_of logic_missing] failures
} -returnCodes error -result {logic: no failures count}

test logic-garbled-trailing {a count with trailing words fails} -body {
    logic::count [log_of logic_garbled] failures
} -returnCodes error -result {logic: unparsed failures count "12 of 384"}

test logic-garbled-unknown {a count that is no number fails} -body {
    logic::count [log_of logic_garbled] unknowns
} -returnCodes error -result {logic: unparsed unknowns count "x"}

test logic-twice {a count printed twice fails} -body {
    logic::count [log_of logic_twice] failures
} -returnCodes error -result {logic: failures printed 2 times}

test logic-no-log {a missing log fails} -body {
    logic::read_log [file join $root tests cases no_such.log]
} -returnCodes error -match glob -result {logic: no simulation log at *}

cleanupTests
