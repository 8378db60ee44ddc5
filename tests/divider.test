package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib spicerun.tcl]
source [file join $root benches lib divider.tcl]

# Trapezoid clock from 0 to 1 V with 2 ps edges, starting low at t = 0.
# The first rising edge is centred at start + 1 ps.
proc square {period high count {start 10e-12}} {
    set times {0.0}
    set values {0.0}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$start + $k * $period}]
        lappend times $t [expr {$t + 2e-12}] [expr {$t + $high}] [expr {$t + $high + 2e-12}]
        lappend values 0.0 1.0 1.0 0.0
    }
    lappend times [expr {$start + $count * $period}]
    lappend values 0.0
    return [list $times $values]
}

# High pulses between the given rise and fall centres, with 2 ps edges.
proc pulses {edges} {
    set times {0.0}
    set values {0.0}
    foreach {rise fall} $edges {
        lappend times [expr {$rise - 1e-12}] [expr {$rise + 1e-12}] [expr {$fall - 1e-12}] [expr {$fall + 1e-12}]
        lappend values 0.0 1.0 1.0 0.0
    }
    lappend times [expr {[lindex $times end] + 50e-12}]
    lappend values 0.0
    return [list $times $values]
}

proc indices {count} {
    set values {}
    for {set k 0} {$k < $count} {incr k} { lappend values $k }
    return $values
}

proc near {a b {tolerance 1e-15}} { expr {abs($a - $b) < $tolerance} }
proc all_near {list value} {
    foreach item $list { if {![near $item $value]} { return 0 } }
    return 1
}

# CROSSINGS AND PERIODS
test crossings-rise {rising crossings sit at the middle of each rising edge} -body {
    lassign [square 100e-12 30e-12 4] times values
    set edges [divider::crossings $times $values 0.5 rise]
    list [llength $edges] [near [lindex $edges 0] 11e-12] [near [lindex $edges 3] 311e-12]
} -result {4 1 1}

test crossings-fall {falling crossings follow the high phase, not the rising edge} -body {
    lassign [square 100e-12 30e-12 4] times values
    set edges [divider::crossings $times $values 0.5 fall]
    near [lindex $edges 0] 41e-12
} -result 1

test periods-not-doubled {periods equal the clock period, not twice or half} -body {
    lassign [square 100e-12 30e-12 5] times values
    all_near [divider::differences [divider::crossings $times $values 0.5 rise]] 100e-12
} -result 1

test crossings-bad-edge {an unknown edge name is an error} -body {
    lassign [square 100e-12 30e-12 2] times values
    divider::crossings $times $values 0.5 both
} -returnCodes error -match glob -result {edge must be*}

# PERIOD CHECK
test period-errors-none {exact counts give no error} -body {
    divider::period_errors {1.6e-9 1.5e-9 1.6e-9} {16 15 16} 100e-12
} -result 0

test period-errors-short {a cycle eight inputs short is caught} -body {
    divider::period_errors {1.6e-9 0.8e-9 1.6e-9} {16 16 16} 100e-12
} -result 1

test period-errors-count-mismatch {lists of unequal length are an error} -body {
    divider::period_errors {1.6e-9 1.6e-9} {16} 100e-12
} -returnCodes error -match glob -result {2 periods against 1*}

test period-errors-empty {no periods is an error, not a pass} -body {
    divider::period_errors {} {} 100e-12
} -returnCodes error -result {no periods to check}

# CYCLE COUNTS
test cycle-counts-known {input edges are counted from one output edge up to the next} -body {
    set clock [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12} { expr {$k * 100e-12} }]
    divider::cycle_counts {50e-12 450e-12 650e-12 1050e-12} $clock
} -result {4 2 4}

test cycle-counts-edge-on-clock {an output edge on a clock edge counts that clock edge once} -body {
    set clock [lmap k {0 1 2 3 4 5 6 7 8 9 10} { expr {$k * 100e-12} }]
    divider::cycle_counts {100e-12 300e-12 700e-12} $clock
} -result {2 4}

test cycle-counts-errors-both-orders {a short period is an error first or last} -body {
    set clock [lmap k [indices 60] { expr {$k * 100e-12} }]
    set first [divider::cycle_counts {50e-12 850e-12 2450e-12 4050e-12} $clock]
    set last [divider::cycle_counts {50e-12 1650e-12 3250e-12 4050e-12} $clock]
    list $first [divider::period_errors $first {16 16 16} 1] $last [divider::period_errors $last {16 16 16} 1]
} -result {{8 16 16} 1 {16 16 8} 1}

test cycle-counts-garbled {a non-numeric edge is an error} -body {
    divider::cycle_counts {0 1e-9} {0 5e-10 x 1.5e-9}
} -returnCodes error -match glob -result {clock edge is not a number*}

test cycle-counts-order {edges out of order are an error} -body {
    divider::cycle_counts {1e-9 0.5e-9} {0 5e-10 1.5e-9}
} -returnCodes error -match glob -result {output edges out of order*}

test cycle-counts-stopped {a clock that stops before the last output edge is an error} -body {
    divider::cycle_counts {0 1e-9 2e-9} {0 5e-10 1.5e-9}
} -returnCodes error -match glob -result {the clock edges end*}

test cycle-counts-one-edge {one output edge is an error} -body {
    divider::cycle_counts {1e-9} {0 5e-10 1.5e-9}
} -returnCodes error -result {fewer than two output edges}

# MODULUS BITS
test modulus-decode {bits are read most significant first} -body {
    list [divider::modulus {0.7 0.0 0.0 0.0 0.0} 0.7] [divider::modulus {0.0 0.7 0.7 0.7 0.7} 0.7]
} -result {16 15}

test modulus-midlevel {a bit at half supply is an error} -body {
    divider::modulus {0.7 0.35 0.0 0.0 0.0} 0.7
} -returnCodes error -match glob -result {*neither level}

# SHORTEST PHASE
test shortest-high {a 30 % duty clock gives its high phase} -body {
    lassign [square 100e-12 30e-12 4] times values
    near [divider::shortest_phase $times $values 0.5] 30e-12
} -result 1

test shortest-low {a 70 % duty clock gives its low phase} -body {
    lassign [square 100e-12 70e-12 4] times values
    near [divider::shortest_phase $times $values 0.5] 30e-12
} -result 1

test shortest-first-or-last {a short pulse is found whether it comes first or last} -body {
    set short [pulses {10e-12 30e-12 110e-12 160e-12 210e-12 260e-12}]
    set long [pulses {10e-12 60e-12 110e-12 160e-12 210e-12 230e-12}]
    list [near [divider::shortest_phase {*}$short 0.5] 20e-12] [near [divider::shortest_phase {*}$long 0.5] 20e-12]
} -result {1 1}

test shortest-flat {a waveform that never crosses is an error} -body {
    divider::shortest_phase {0 1e-12 2e-12} {0 0 0} 0.5
} -returnCodes error -match glob -result {fewer than two crossings*}

# MEAN
test mean-duty {the mean of a 30 % duty clock is its duty} -body {
    lassign [square 100e-12 30e-12 4] times values
    expr {abs([divider::mean $times $values 10e-12 310e-12] - 0.30) < 1e-9}
} -result 1

test mean-outside {a window outside the waveform is an error} -body {
    lassign [square 100e-12 30e-12 2] times values
    divider::mean $times $values 0 1e-9
} -returnCodes error -match glob -result {*outside*}

# BAD INPUT
test wave-empty {an empty waveform is an error} -body {
    divider::crossings {} {} 0.5 rise
} -returnCodes error -match glob -result {*fewer than two points}

test wave-garbled {a non-numeric sample is an error} -body {
    divider::crossings {0 1e-12 2e-12} {0 nan? 1} 0.5 rise
} -returnCodes error -match glob -result {sample is not a number*}

test wave-time-order {time that goes back is an error} -body {
    divider::crossings {0 2e-12 1e-12} {0 1 0} 0.5 rise
} -returnCodes error -match glob -result {time falls*}

test wave-repeated-time {repeated print times keep the crossing in place} -body {
    set edges [divider::crossings {0 1e-12 2e-12 2e-12 2e-12} {0 0 1 1 1} 0.5 rise]
    near [lindex $edges 0] 1.5e-12
} -result 1

test file-columns {a wrdata file gives its named vectors} -body {
    set data [divider::columns [file join $root tests cases div_clock.txt] {out divn}]
    set edges [divider::crossings [dict get $data time] [dict get $data out] 0.35 rise]
    list [llength $edges] [near [lindex [divider::differences $edges] 0] 100e-12 1e-16]
} -result {2 1}

test file-garbled {a file with a broken line is an error} -body {
    divider::columns [file join $root tests cases div_garbled.txt] {out divn}
} -returnCodes error -match glob -result {*}

test file-missing {a missing file is an error} -body {
    divider::columns [file join $root tests cases div_absent.txt] {out}
} -returnCodes error -match glob -result {missing waveform file*}

# SEARCH
test search-wide {a bracket wider than the resolution goes on} -body {
    divider::search_done 21.15e9 24.1e9 14e9 0.75e9
} -result 0

test search-narrow {a narrow bracket above the limit stops} -body {
    divider::search_done 22.62e9 23.36e9 14e9 0.75e9
} -result 1

test search-below {a narrow bracket below the limit stops} -body {
    divider::search_done 12.5e9 13.2e9 14e9 0.75e9
} -result 1

test search-straddles {a narrow bracket holding the limit goes on} -body {
    divider::search_done 13.8e9 14.3e9 14e9 0.75e9
} -result 0

test search-empty {a bracket with its ends swapped is an error} -body {
    divider::search_done 23e9 22e9 14e9 0.75e9
} -returnCodes error -match glob -result {search bracket is empty*}

test search-garbled {a non-numeric end is an error} -body {
    divider::search_done 22e9 high 14e9 0.75e9
} -returnCodes error -match glob -result {high end is not a number*}

# MODULUS PATTERNS
test applied-slip {a slip is found as consecutive periods} -body {
    set moduli {16 14 14 13 14 16 16 17 16}
    list [divider::applied $moduli {16 17 16}] [divider::applied $moduli {14 13 14}] [divider::applied $moduli {18 19 18}]
} -result {1 1 0}

test applied-not-scattered {the pattern's moduli apart from each other are not a slip} -body {
    divider::applied {16 16 17 17 16} {16 17 16}
} -result 0

test applied-ends {a pattern at either end of the run is found} -body {
    list [divider::applied {13 14 16 16} {13 14}] [divider::applied {16 16 18 19} {18 19}] [divider::applied {16 18} {18 19}]
} -result {1 1 0}

test applied-whole-numbers {16 is not found inside 116} -body {
    divider::applied {116 17 16} {16 17 16}
} -result 0

test applied-garbled {a non-numeric modulus is an error} -body {
    divider::applied {16 x 16} {16}
} -returnCodes error -match glob -result {modulus is not a positive whole number*}

test applied-empty-pattern {an empty pattern is an error} -body {
    divider::applied {16 16} {}
} -returnCodes error -result {empty modulus pattern}

# HELD COUNT IN A SEARCH TRY
proc output_edges {first periods unit} {
    set edges [list $first]
    foreach count $periods { lappend edges [expr {[lindex $edges end] + $count * $unit}] }
    return $edges
}

test holds-count-odd {five periods of 17 after a short start pass at N = 17} -body {
    divider::holds_count [output_edges 0.3e-9 {17 17 17 17} 50e-12] 17 50e-12
} -result 1

test holds-count-missed-swallow {a period of 16 at N = 17 fails, first or last of the three} -body {
    list [divider::holds_count [output_edges 0.3e-9 {5 16 17 17} 50e-12] 17 50e-12] \
        [divider::holds_count [output_edges 0.3e-9 {5 17 17 16} 50e-12] 17 50e-12]
} -result {0 0}

test holds-count-doubled {periods of 34 fail at N = 17 and periods of 17 fail at N = 34} -body {
    list [divider::holds_count [output_edges 0 {34 34 34 34} 50e-12] 17 50e-12] \
        [divider::holds_count [output_edges 0 {17 17 17 17} 50e-12] 34 50e-12]
} -result {0 0}

test holds-count-start-up-left-out {a wrong first period is start-up and a wrong second is not} -body {
    list [divider::holds_count [output_edges 0 {9 17 17 17} 50e-12] 17 50e-12] \
        [divider::holds_count [output_edges 0 {17 9 17 17} 50e-12] 17 50e-12]
} -result {1 0}

test holds-count-stopped {an output that stops after three edges fails} -body {
    divider::holds_count [output_edges 0.3e-9 {17 17} 50e-12] 17 50e-12
} -result 0

test holds-count-from-wave {edges found on a clock of 17 periods of 50 ps pass at 17 and fail at 16} -body {
    lassign [square [expr {17 * 50e-12}] 400e-12 6] times values
    set edges [divider::crossings $times $values 0.5 rise]
    list [llength $edges] [divider::holds_count $edges 17 50e-12] [divider::holds_count $edges 16 50e-12]
} -result {6 1 0}

test holds-count-garbled {a non-numeric edge is an error} -body {
    divider::holds_count {0 1e-9 x 3e-9 4e-9} 17 50e-12
} -returnCodes error -match glob -result {output edge is not a number*}

test holds-count-order {edges out of order are an error} -body {
    divider::holds_count {0 2e-9 1e-9 3e-9 4e-9} 17 50e-12
} -returnCodes error -match glob -result {output edges out of order*}

test holds-count-bad-modulus {a modulus that is not a whole number is an error} -body {
    divider::holds_count {0 1e-9 2e-9 3e-9} 16.5 50e-12
} -returnCodes error -match glob -result {modulus is not a positive whole number*}

# LOWER OF THE SEARCHES
test slowest-both-orders {the lower frequency wins whichever search is listed first} -body {
    list [divider::slowest {14 16.73e9 17 15.99e9}] [divider::slowest {17 15.99e9 14 16.73e9}] \
        [divider::slowest {14 15.99e9 17 16.73e9}] [divider::slowest {17 16.73e9 14 15.99e9}]
} -result {17 17 14 14}

test slowest-tie {on a tie the first search listed is taken} -body {
    divider::slowest {14 22.62e9 17 22.62e9}
} -result 14

test slowest-empty {no results is an error} -body {
    divider::slowest {}
} -returnCodes error -result {no search results}

test slowest-unpaired {a modulus without its frequency is an error} -body {
    divider::slowest {14 22.62e9 17}
} -returnCodes error -match glob -result {*not modulus and frequency pairs}

test slowest-garbled {a non-numeric frequency is an error} -body {
    divider::slowest {14 22.62e9 17 fast}
} -returnCodes error -match glob -result {highest frequency at N = 17 is not a number*}

cleanupTests
