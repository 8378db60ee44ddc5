package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib spicerun.tcl]
source [file join $root benches lib loopmeasure.tcl]
source [file join $root benches lib inlock.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# 0.7 V square wave with 4 ps edges whose rising crossings fall at START plus
# whole periods, for CYCLES cycles.
proc square {start period cycles} {
    set times {0}
    set values {0}
    for {set k 0} {$k < $cycles} {incr k} {
        set t [expr {$start + $k * $period}]
        foreach {time value} [list [expr {$t - 2e-12}] 0 [expr {$t + 2e-12}] 0.7 \
                [expr {$t + $period / 2 - 2e-12}] 0.7 [expr {$t + $period / 2 + 2e-12}] 0] {
            lappend times $time
            lappend values $value
        }
    }
    return [list $times $values]
}

# LOSS FLAG
# refloss_flag.txt rises through 0.35 V at 16.0 ns.

test flag-known {three periods from the first missing edge, not from the last edge} -body {
    lassign [spicerun::read_table [file join $cases refloss_flag.txt]] times flag
    format %.3f [inlock::flag_delay {1e-9 3.5e-9 6e-9} $times $flag 0.35 2.5e-9]
} -result 3.000

test flag-late-stop {a later stop gives a shorter delay} -body {
    lassign [spicerun::read_table [file join $cases refloss_flag.txt]] times flag
    format %.3f [inlock::flag_delay {6e-9 8.5e-9 11e-9} $times $flag 0.35 2.5e-9]
} -result 1.000

test flag-start {a flag pulse before the first REF edge is left out} -body {
    set times {0 0.2e-9 0.3e-9 0.5e-9 0.6e-9 15.99e-9 16.01e-9 20e-9}
    set flag {0 0 0.7 0.7 0 0 0.7 0.7}
    format %.3f [inlock::flag_delay {1e-9 3.5e-9 6e-9} $times $flag 0.35 2.5e-9]
} -result 3.000

test flag-early {a flag before the first missing edge fails} -body {
    lassign [spicerun::read_table [file join $cases refloss_flag.txt]] times flag
    inlock::flag_delay {9e-9 11.5e-9 14e-9} $times $flag 0.35 2.5e-9
} -returnCodes error -match glob -result {*before the first missing*}

test flag-while-running {a flag that rises while REF runs fails} -body {
    lassign [spicerun::read_table [file join $cases refloss_flag.txt]] times flag
    inlock::flag_delay {12e-9 14.5e-9 17e-9} $times $flag 0.35 2.5e-9
} -returnCodes error -match glob -result {*while REF ran}

test flag-already-high {a flag high from the start fails} -body {
    inlock::flag_delay {1e-9 3.5e-9} {0 20e-9} {0.7 0.7} 0.35 2.5e-9
} -returnCodes error -match glob -result {*already high*}

test flag-never {a flag that never rises fails} -body {
    inlock::flag_delay {1e-9 3.5e-9} {0 20e-9} {0 0} 0.35 2.5e-9
} -returnCodes error -match glob -result {*never rose*}

test flag-irregular {REF edges off the period fail} -body {
    lassign [spicerun::read_table [file join $cases refloss_flag.txt]] times flag
    inlock::flag_delay {1e-9 3.5e-9 5e-9} $times $flag 0.35 2.5e-9
} -returnCodes error -match glob -result {*not one period apart*}

test flag-garbled {a garbled flag waveform fails} -body {
    spicerun::read_table [file join $cases refloss_garbled.txt]
} -returnCodes error -match glob -result {not a finite number*}

test flag-not-number {a non-number among the samples fails} -body {
    inlock::flag_delay {1e-9 3.5e-9} {0 10e-9 20e-9} {0 x 0.7} 0.35 2.5e-9
} -returnCodes error -match glob -result {not a number*}

# SHORTEST PHASE
# mux_phases.txt crosses 0.35 V at 100, 180, 250, 310, 400, 480, 545 and
# 625 ps: high 80, low 70, high 60, low 90, high 80, low 65, high 80 ps.

test phase-high {the 60 ps high phase is the shortest over the whole run} -body {
    lassign [spicerun::read_table [file join $cases mux_phases.txt]] times clock
    lassign [inlock::shortest_phase $times $clock 0.35 {{0 700e-12}}] phase at
    list [format %.1f [expr {$phase * 1e12}]] [format %.1f [expr {$at * 1e12}]]
} -result {60.0 250.0}

test phase-low {a 65 ps low phase is found when the window leaves out the high one} -body {
    lassign [spicerun::read_table [file join $cases mux_phases.txt]] times clock
    lassign [inlock::shortest_phase $times $clock 0.35 {{350e-12 700e-12}}] phase at
    list [format %.1f [expr {$phase * 1e12}]] [format %.1f [expr {$at * 1e12}]]
} -result {65.0 480.0}

test phase-window-order {the shortest phase is found whichever window holds it} -body {
    lassign [spicerun::read_table [file join $cases mux_phases.txt]] times clock
    lmap windows {{{0 330e-12} {350e-12 700e-12}} {{350e-12 700e-12} {0 330e-12}}} {
        format %.1f [expr {[lindex [inlock::shortest_phase $times $clock 0.35 $windows] 0] * 1e12}]
    }
} -result {60.0 60.0}

test phase-few {a window with one crossing fails} -body {
    lassign [spicerun::read_table [file join $cases mux_phases.txt]] times clock
    inlock::shortest_phase $times $clock 0.35 {{0 150e-12}}
} -returnCodes error -match glob -result {fewer than two crossings*}

test phase-bad-window {a reversed window fails} -body {
    lassign [spicerun::read_table [file join $cases mux_phases.txt]] times clock
    inlock::shortest_phase $times $clock 0.35 {{700e-12 0}}
} -returnCodes error -match glob -result {*not a pair*}

test phase-garbled {a garbled clock waveform fails} -body {
    spicerun::read_table [file join $cases mux_garbled.txt]
} -returnCodes error -match glob -result {odd column count*}

# HELD FREQUENCY

test frequency-known {6.4 GHz from rising crossings} -body {
    lassign [square 100e-12 156.25e-12 40] times clock
    near [inlock::frequency $times $clock 0.35 0 6.3e-9] 6.4e9 1e3
} -result 1

test frequency-short {too few cycles in the window fail} -body {
    lassign [square 100e-12 156.25e-12 40] times clock
    inlock::frequency $times $clock 0.35 0 500e-12
} -returnCodes error -match glob -result {only 2 cycles*}

test shift-sign {a slower held clock gives a negative shift, both orders} -body {
    list [format %.1f [inlock::shift_ppm 6.4e9 [expr {6.4e9 * (1 - 50e-6)}]]] \
        [format %.1f [inlock::shift_ppm [expr {6.4e9 * (1 - 50e-6)}] 6.4e9]]
} -result {-50.0 50.0}

test shift-zero {a zero frequency fails} -body {
    inlock::shift_ppm 0 6.4e9
} -returnCodes error -match glob -result {*not positive}

# FINE CODE

test codes-known {bits most significant first} -body {
    inlock::codes {{0 0.7 0.7} {0.7 0.7 0} {0 0.7 0.7}} 0.35
} -result {2 7 5}

test codes-garbled {a garbled bit fails} -body {
    inlock::codes {{0 0.7 0.7} {0.7 x 0}} 0.35
} -returnCodes error -match glob -result {not a number*}

test codes-length {bits of unequal length fail} -body {
    inlock::codes {{0 0.7 0.7} {0.7 0}} 0.35
} -returnCodes error -match glob -result {*differ in length}

test changes-held {a code held over the window} -body {
    inlock::code_changes {0 1 2 3 4} {5 5 6 6 6} 2 4
} -result {6 0}

test changes-moved {a code that moves inside the window} -body {
    inlock::code_changes {0 1 2 3 4} {5 5 6 6 6} 0 4
} -result {5 1}

test changes-empty {a window without samples fails} -body {
    inlock::code_changes {0 1 2 3 4} {5 5 6 6 6} 4.2 4.5
} -returnCodes error -match glob -result {no sample*}

# SELECTED CLOCK

test switch-ref {REF periods and a high state pass in ref mode} -body {
    lassign [square 1e-9 2.5e-9 4] times clock
    set state [lrepeat [llength $times] 0.7]
    inlock::switch_error $times $clock $state 0.35 0.5e-9 9e-9 ref 2.5e-9
} -result 0

test switch-wrong-clock {REF periods fail in dco mode} -body {
    lassign [square 1e-9 2.5e-9 4] times clock
    set state [lrepeat [llength $times] 0]
    inlock::switch_error $times $clock $state 0.35 0.5e-9 9e-9 dco 156.25e-12
} -result 1

test switch-wrong-state {a low state fails in ref mode} -body {
    lassign [square 1e-9 2.5e-9 4] times clock
    set state [lrepeat [llength $times] 0]
    inlock::switch_error $times $clock $state 0.35 0.5e-9 9e-9 ref 2.5e-9
} -result 1

test switch-one-edge {one edge in the window fails} -body {
    lassign [square 1e-9 2.5e-9 4] times clock
    set state [lrepeat [llength $times] 0.7]
    inlock::switch_error $times $clock $state 0.35 0.5e-9 2e-9 ref 2.5e-9
} -result 1

test switch-mode {an unknown mode fails} -body {
    lassign [square 1e-9 2.5e-9 4] times clock
    inlock::switch_error $times $clock $clock 0.35 0.5e-9 9e-9 bypass 2.5e-9
} -returnCodes error -match glob -result {mode must be*}

# BENCH START

test open-parameter {a wrapper parameter the logic lacks stops the bench} -body {
    inlock::open_bench {WRITE9_CYCLE} {}
} -returnCodes error -match glob -result {*no WRITE9_CYCLE parameter}

test open-output {a status output the logic lacks stops the bench} -body {
    inlock::open_bench {} {ref_gone}
} -returnCodes error -match glob -result {*no output node ref_gone}

# DIV EDGES AGAINST THE PRESET
# DIV edges at 1.0, 3.5 and 6.0 ns; the first update lands at 7.75 ns.

test edges-match {edges within the tolerance pass and print their distance} -setup {
    set env(SIGNOFF_VDD) 0.7
} -body {
    lassign [square 1.0003e-9 2.5e-9 3] times div
    set state [dict create tref0 1.5e-9 div_edges {1e-9 3.5e-9 6e-9}]
    inlock::check_edges $state $times $div
} -output "preset_edge_error_ps = 0.300\n"

test edges-moved {edges 3 ps off the free run fail} -setup {
    set env(SIGNOFF_VDD) 0.7
} -body {
    lassign [square 1.003e-9 2.5e-9 3] times div
    set state [dict create tref0 1.5e-9 div_edges {1e-9 3.5e-9 6e-9}]
    inlock::check_edges $state $times $div
} -returnCodes error -match glob -result {DIV edges moved 3.00 ps*} -output "preset_edge_error_ps = 3.000\n"

cleanupTests
