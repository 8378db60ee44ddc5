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

test cost-parts {each part's figures and the total in minutes} -body {
    set text [exec [info nameofexecutable] << "source [file join $here .. benches lib cost.tcl]; cost::parts {line_x {runs 2 points 800 seconds 30.0} arbiters {runs 8 points 1600 seconds 90.0}}"]
    list [llength [split [string trim $text] \n]] [regexp {cost_arbiters_cpu_s = 90\.0} $text] [regexp {ngspice_cpu_min = 2\.00} $text]
} -result {7 1 1}

test cost-parts-garbled {a part without a number fails} -body {
    cost::parts {line_x {runs 2 points x seconds 30.0}}
} -returnCodes error -match glob -result {*no number for points*}

# RUN SUMMARY

set script [file join $here .. scripts bench_cost.tcl]

test summary-rows {one row a run, with its printed CPU and a dash where none was printed} -setup {
    set spec [makeDirectory spec_summary]
    foreach {bench corner text} {loop tt "lock_ns = 22.5\nbench_cpu_minutes = 19.94\n" flow tt "violations = 0\n"} {
        set folder [file join $spec $bench $corner]
        file mkdir $folder
        makeFile "cd /x && tclsh benches/$bench.tcl" command.log.cmd $folder
        makeFile $text command.log $folder
    }
} -body {
    set lines [split [string trim [exec [info nameofexecutable] $script $spec]] \n]
    list [llength $lines] [lsort [lmap line [lrange $lines 1 end] { lrange $line 0 2 }]]
} -cleanup {
    file delete -force $spec
} -result {3 {{flow tt -} {loop tt 19.94}}}

test summary-empty {a folder with no runs fails} -setup {
    set spec [makeDirectory spec_empty]
} -body {
    exec [info nameofexecutable] $script $spec
} -cleanup {
    file delete -force $spec
} -returnCodes error -match glob -result {*no bench runs under*}

cleanupTests
