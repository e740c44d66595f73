package require tcltest
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] {*}$argv

# runAllTests returns without an exit status and resets its counts while
# printing them, so the counts are kept from the cleanup hook.
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [list $numTests(Passed) $numTests(Failed)]
}

set unclean [runAllTests]
lassign $::totals passed failed

# A test file that dies before its summary line reports no failures of its own
if {$unclean && $failed == 0} {
    set failed 1
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
