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

# VIEWS
test logic-view-rtl {the RTL view compiles the RTL with no define} -body {
    logic::view rtl
} -result {rtl/sequencer.sv {}}

test logic-view-netlist {the netlist view compiles the synthesised netlist behind its wrapper} -body {
    logic::view netlist
} -result {{build/synth/sequencer.v tb/sequencer_gates.sv} -DSEQUENCER=sequencer_gates}

test logic-view-unknown {a view that does not exist fails} -body {
    logic::view gates
} -returnCodes error -result {logic: no view gates}

# Empty files in the system's temporary folder, with a given change time
set stamped_files {}
proc stamped {name seconds} {
    close [file tempfile path $name]
    file mtime $path $seconds
    lappend ::stamped_files $path
    return $path
}

test logic-netlist-newer {a netlist newer than its RTL is taken} -body {
    logic::check_netlist [stamped fresh.v 2000000000] [stamped fresh.sv 1900000000]
} -result {}

test logic-netlist-older {a netlist older than its RTL fails} -body {
    logic::check_netlist [stamped stale.v 1900000000] [stamped stale.sv 2000000000]
} -returnCodes error -match glob -result {logic: *stale*.v is older than *stale*.sv (make all rebuilds it)}

test logic-netlist-missing {a missing netlist fails} -body {
    logic::check_netlist [file join $root tests cases no_such.v] [stamped missing.sv 1900000000]
} -returnCodes error -match glob -result {logic: no synthesised netlist at *}

file delete {*}$stamped_files

# TOTALS
test logic-totals {failures and unknowns are summed over the views apart} -body {
    logic::totals {rtl {failures 2 unknowns 0} netlist {failures 0 unknowns 3}}
} -result {failures 2 unknowns 3}

test logic-totals-order {the netlist view first gives the same sums} -body {
    logic::totals {netlist {failures 0 unknowns 3} rtl {failures 2 unknowns 0}}
} -result {failures 2 unknowns 3}

cleanupTests
