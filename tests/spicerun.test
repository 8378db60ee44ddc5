package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib spicerun.tcl]
set cases [file join $root tests cases]

# FAILED RUNS IN A LOG
# spicerun_paused.txt is a closed-loop run paused at each cycle's end: the
# first pause reports the message left by the operating point's first try,
# the later ones "pause requested", each followed by "simulation interrupted".

test spicerun-failure-paused "pauses of a run stopped at breakpoints are no failure" -body {
    spicerun::failure [spicerun::read_file [file join $cases spicerun_paused.txt]]
} -result ""

test spicerun-failure-aborted "an analysis aborted after pauses fails" -body {
    spicerun::failure [spicerun::read_file [file join $cases spicerun_aborted.txt]]
} -result "simulation(s) aborted"

test spicerun-failure-unpaired "a non-convergence message that no pause follows fails" -body {
    spicerun::failure [spicerun::read_file [file join $cases spicerun_unpaired.txt]]
} -result "Too many iterations"

test spicerun-failure-error "an error line fails" -body {
    spicerun::failure "Circuit: x\nError: no such vector v(q)\n"
} -result "Error:"

test spicerun-failure-clean "a log without any sign of failure passes" -body {
    spicerun::failure "Circuit: x\nNo. of Data Rows : 864\nNote: Simulation executed from .control section\n"
} -result ""

cleanupTests
