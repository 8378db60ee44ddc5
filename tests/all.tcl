package require tcltest 2.5
namespace import tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv

set kadra_counts {0 0 0}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::kadra_counts [list $numTests(Passed) $numTests(Failed) $numTests(Skipped)]
}

runAllTests
lassign $kadra_counts passed failed skipped
if {$passed + $failed == 0} {
    puts "no test ran"
    exit 1
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed != 0}]
