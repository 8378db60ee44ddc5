package require tcltest 2.5
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib cost.tcl]

test cost-counts-children {a child's CPU time counts once it has been waited for} -body {
    set before [cost::cpu_minutes]
    exec [info nameofexecutable] << {set end [expr {[clock milliseconds] + 600}]; while {[clock milliseconds] < $end} {}}
    expr {[cost::cpu_minutes] - $before > 0.005}
} -result 1

test cost-report {the report is a figure line} -body {
    regexp {^bench_cpu_minutes = [0-9]+\.[0-9]{2}$} [string trim [exec [info nameofexecutable] << "source [file join $here .. benches lib cost.tcl]; cost::report"]]
} -result 1

cleanupTests
