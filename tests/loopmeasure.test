package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches lib loopmeasure.tcl]

# Square wave sampled every 5 ps: high from 100 to 400 ps, rising edge 10 ps long
proc pulse_wave {} {
    set times {}
    set values {}
    for {set t 0} {$t <= 1000} {incr t 5} {
        if {$t < 100} { set v 0.0 } elseif {$t < 110} { set v [expr {0.07 * ($t - 100)}] } elseif {$t < 400} { set v 0.7 } else { set v 0.0 }
        lappend times [expr {$t * 1e-12}]
        lappend values $v
    }
    return [list $times $values]
}

# Reference edges every 2.5 ns, DIV lagging by 115 ps plus a decaying error
proc loop_edges {initial ratio cycles} {
    set ref {}
    set div {}
    for {set k 0} {$k < $cycles} {incr k} {
        set t [expr {1e-9 + 2.5e-9 * $k}]
        lappend ref $t
        lappend div [expr {$t + 115e-12 + $initial * pow($ratio, $k)}]
    }
    return [list $ref $div]
}

test crossings-rise {rising edge found at the half-swing point} -body {
    lassign [pulse_wave] times values
    set edges [loopmeasure::crossings $times $values 0.35 rise]
    list [llength $edges] [format %.1f [expr {[lindex $edges 0] * 1e12}]]
} -result {1 105.0}

test crossings-fall {falling edge is not taken for a rising one} -body {
    lassign [pulse_wave] times values
    set edges [loopmeasure::crossings $times $values 0.35 fall]
    expr {[lindex $edges 0] > 395e-12 && [lindex $edges 0] <= 400e-12}
} -result 1

test crossings-garbled {a non-number fails} -body {
    loopmeasure::crossings {0 1 2} {0 x 1} 0.5 rise
} -returnCodes error -match glob -result {not a number*}

test crossings-short {unequal lists fail} -body {
    loopmeasure::crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {*differ*}

test phase-sign {DIV lagging gives a positive error} -body {
    set pairs [loopmeasure::phase_errors {1e-9 3.5e-9} {1.2e-9 3.6e-9} 0.5e-9 1.5e-9]
    lmap p $pairs { format %.0f [expr {[lindex $p 1] * 1e12}] }
} -result {200 100}

test phase-leading {DIV leading gives a negative error} -body {
    set pairs [loopmeasure::phase_errors {1e-9 3.5e-9} {0.9e-9 3.45e-9} 0.5e-9 1.5e-9]
    lmap p $pairs { format %.0f [expr {[lindex $p 1] * 1e12}] }
} -result {-100 -50}

test phase-missing {a missing DIV edge fails} -body {
    loopmeasure::phase_errors {1e-9 3.5e-9} {1.2e-9} 0.5e-9 1.5e-9
} -returnCodes error -match glob -result {REF edge 1*0 DIV edges*}

test lock-decay {30 ps decaying by 0.7 a cycle enters 5.5 ps at cycle 5} -body {
    lassign [loop_edges 30e-12 0.7 40] ref div
    set errors [lmap p [loopmeasure::phase_errors $ref $div 0.5e-9 1.5e-9] { lindex $p 1 }]
    lassign [loopmeasure::lock_cycle $errors 5.5e-12 16 8] cycle target
    list $cycle [format %.1f [expr {$target * 1e12}]]
} -result {5 115.0}

test lock-slow {twice the decay time takes about twice as long} -body {
    lassign [loop_edges 30e-12 [expr {sqrt(0.7)}] 40] ref div
    set errors [lmap p [loopmeasure::phase_errors $ref $div 0.5e-9 1.5e-9] { lindex $p 1 }]
    lindex [loopmeasure::lock_cycle $errors 5.5e-12 16 8] 0
} -result 10

test lock-late-positive {a late excursion above restarts the count} -body {
    set errors [lrepeat 40 0.0]
    lset errors 0 30e-12
    lset errors 12 6e-12
    lindex [loopmeasure::lock_cycle $errors 5.5e-12 16 8] 0
} -result 13

test lock-late-negative {a late excursion below restarts the count} -body {
    set errors [lrepeat 40 0.0]
    lset errors 0 -30e-12
    lset errors 12 -6e-12
    lindex [loopmeasure::lock_cycle $errors 5.5e-12 16 8] 0
} -result 13

test lock-short {too few settled cycles fail} -body {
    set errors [lrepeat 40 0.0]
    lset errors 30 20e-12
    loopmeasure::lock_cycle $errors 5.5e-12 16 8
} -returnCodes error -match glob -result {not locked*}

test average-ramp {average of a ramp over a window} -body {
    format %.3f [loopmeasure::average {0 1 2 3 4} {0 1 2 3 4} 1 3]
} -result 2.000

test average-partial {window edges between samples} -body {
    format %.3f [loopmeasure::average {0 2 4} {0 2 4} 0.5 1.5]
} -result 1.000

test average-repeated-time {a time point printed twice is taken once} -body {
    format %.3f [loopmeasure::average {0 1 1 2} {0 1 1 2} 0 2]
} -result 1.000

test average-backwards {time running backwards fails} -body {
    loopmeasure::average {0 2 1 3} {0 1 1 2} 0 2
} -returnCodes error -match glob -result {time runs backwards*}

test average-outside {a window past the run fails} -body {
    loopmeasure::average {0 1 2} {0 1 2} 1 3
} -returnCodes error -match glob -result {*outside*}

test sample-interpolates {value between samples} -body {
    loopmeasure::sample {0 1 2} {0 10 40} 1.5
} -result 25.0

test code-lag-known {codes against lags over a 2.75 ps step} -body {
    format %.2f [loopmeasure::code_lag_error {42 36 48} {115e-12 99e-12 132e-12} 2.75e-12 83]
} -result 0.18

test code-lag-worst-either-order {the worst cycle is found first or last} -body {
    list [format %.1f [loopmeasure::code_lag_error {10 30} {55e-12 82.5e-12} 2.75e-12 83]] \
        [format %.1f [loopmeasure::code_lag_error {30 10} {82.5e-12 55e-12} 2.75e-12 83]]
} -result {10.0 10.0}

test code-lag-double-step {a code read at twice the lag shows} -body {
    expr {[loopmeasure::code_lag_error {84} {115e-12} 2.75e-12 83] > 40}
} -result 1

test code-lag-sign {a code above and one below the lag count alike} -body {
    list [format %.1f [loopmeasure::code_lag_error {45} {110e-12} 2.75e-12 83]] \
        [format %.1f [loopmeasure::code_lag_error {35} {110e-12} 2.75e-12 83]]
} -result {5.0 5.0}

test code-lag-window {cycles outside the window are passed over} -body {
    format %.1f [loopmeasure::code_lag_error {0 84 42} {-20e-12 240e-12 115.5e-12} 2.75e-12 83]
} -result 0.0

test code-lag-none {no lag inside the window fails} -body {
    loopmeasure::code_lag_error {0 84} {-20e-12 240e-12} 2.75e-12 83
} -returnCodes error -match glob -result {no cycle*}

test code-lag-garbled {a garbled code fails} -body {
    loopmeasure::code_lag_error {42 x} {115e-12 110e-12} 2.75e-12 83
} -returnCodes error -match glob -result {not a number*}

test code-lag-lengths {unequal lists fail} -body {
    loopmeasure::code_lag_error {42} {115e-12 110e-12} 2.75e-12 83
} -returnCodes error -match glob -result {*codes for*}

cleanupTests
