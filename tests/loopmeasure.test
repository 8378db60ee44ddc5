package require tcltest 2.5
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib loopmeasure.tcl]
source [file join $here .. benches lib spicerun.tcl]
source [file join $here .. benches lib kadra.tcl]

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

test lock-decay {30 ps decaying by 0.7 a cycle enters 5.5 ps of a 115 ps reference at cycle 5} -body {
    lassign [loop_edges 30e-12 0.7 40] ref div
    set errors [lmap p [loopmeasure::phase_errors $ref $div 0.5e-9 1.5e-9] { lindex $p 1 }]
    loopmeasure::lock_cycle $errors 115e-12 5.5e-12 16
} -result 5

test lock-slow {twice the decay time takes about twice as long} -body {
    lassign [loop_edges 30e-12 [expr {sqrt(0.7)}] 40] ref div
    set errors [lmap p [loopmeasure::phase_errors $ref $div 0.5e-9 1.5e-9] { lindex $p 1 }]
    loopmeasure::lock_cycle $errors 115e-12 5.5e-12 16
} -result 10

test lock-reference-fixed {the reference, not the run's end, sets the lock cycle} -body {
    set errors [lmap k [kadra::range 40] { expr {115e-12 + 30e-12 * pow(0.7, $k)} }]
    list [loopmeasure::lock_cycle $errors 119e-12 5.5e-12 16] [loopmeasure::lock_cycle $errors 111e-12 5.5e-12 16]
} -result {4 9}

test lock-reference-away {a run that ends 6 ps from the reference on either side is not locked} -body {
    set errors [lrepeat 40 115e-12]
    list [catch {loopmeasure::lock_cycle $errors 121e-12 5.5e-12 16}] [catch {loopmeasure::lock_cycle $errors 109e-12 5.5e-12 16}]
} -result {1 1}

test lock-late-positive {a late excursion above restarts the count} -body {
    set errors [lrepeat 40 0.0]
    lset errors 0 30e-12
    lset errors 12 6e-12
    loopmeasure::lock_cycle $errors 0.0 5.5e-12 16
} -result 13

test lock-late-negative {a late excursion below restarts the count} -body {
    set errors [lrepeat 40 0.0]
    lset errors 0 -30e-12
    lset errors 12 -6e-12
    loopmeasure::lock_cycle $errors 0.0 5.5e-12 16
} -result 13

test lock-short {too few settled cycles fail} -body {
    set errors [lrepeat 40 0.0]
    lset errors 30 20e-12
    loopmeasure::lock_cycle $errors 0.0 5.5e-12 16
} -returnCodes error -match glob -result {not locked*}

test lock-garbled {a reference or error that is not a number fails} -body {
    list [catch {loopmeasure::lock_cycle {1e-12 x} 0.0 5.5e-12 1}] [catch {loopmeasure::lock_cycle {1e-12 0} {} 5.5e-12 1}] \
        [catch {loopmeasure::lock_cycle {} 0.0 5.5e-12 1}]
} -result {1 1 1}

# RISE TIME

test rise-known {a 1 ps ramp to 0.7 V takes 0.4 ps from 10 % to 50 %} -body {
    set times {0 1e-12 2e-12 3e-12}
    set values {0 0 0.7 0.7}
    format %.3f [expr {[loopmeasure::rise_time $times $values 0.07 0.35 0] * 1e12}]
} -result 0.400

test rise-after {the first edge after the given time is taken} -body {
    set times {0 1e-12 2e-12 5e-12 10e-12 11e-12 15e-12}
    set values {0 0 0.7 0.7 0 0 0.7}
    list [format %.2f [expr {[loopmeasure::rise_time $times $values 0.07 0.35 0] * 1e12}]] \
        [format %.2f [expr {[loopmeasure::rise_time $times $values 0.07 0.35 3e-12] * 1e12}]]
} -result {0.40 1.60}

test rise-levels {levels the wrong way round fail} -body {
    loopmeasure::rise_time {0 1e-12 2e-12} {0 0 0.7} 0.35 0.07 0
} -returnCodes error -match glob -result {*upper level*}

test rise-none {no rising edge after the time fails} -body {
    loopmeasure::rise_time {0 1e-12 2e-12} {0 0.7 0.7} 0.07 0.35 1.5e-12
} -returnCodes error -match glob -result {no rising edge*}

test rise-short {an edge that never reaches the upper level fails} -body {
    loopmeasure::rise_time {0 1e-12 2e-12} {0 0.2 0.2} 0.07 0.35 0
} -returnCodes error -match glob -result {*never reaches*}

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

# DCO edges every 156.25 ps from 10 ps, for counting and delay tests
proc dco_edges {count} {
    set edges {}
    for {set k 0} {$k < $count} {incr k} { lappend edges [expr {10e-12 + 156.25e-12 * $k}] }
    return $edges
}

test divider-delay-known {DIV 30 ps after every sixteenth DCO edge} -body {
    set dco [dco_edges 60]
    set div [list [expr {[lindex $dco 15] + 30e-12}] [expr {[lindex $dco 31] + 30e-12}]]
    format %.2f [expr {[loopmeasure::divider_delay $dco $div] * 1e12}]
} -result 30.00

test divider-delay-none {a DIV edge before every DCO edge fails} -body {
    loopmeasure::divider_delay [dco_edges 4] {1e-12}
} -returnCodes error -match glob -result {*no DCO edge before it}

test edge-error-worst-either-order {the worst edge is found first or last} -body {
    list [format %.2f [expr {[loopmeasure::edge_error {1.0e-9 2.003e-9} {1e-9 2e-9}] * 1e12}]] \
        [format %.2f [expr {[loopmeasure::edge_error {1.003e-9 2.0e-9} {1e-9 2e-9}] * 1e12}]]
} -result {3.00 3.00}

test edge-error-count {a missing edge fails} -body {
    loopmeasure::edge_error {1e-9} {1e-9 2e-9}
} -returnCodes error -match glob -result {1 edges measured for 2 expected}

test count-right {sixteen DCO edges in every DIV period} -body {
    set dco [dco_edges 70]
    set div [lmap k {15 31 47 63} { expr {[lindex $dco $k] + 30e-12} }]
    loopmeasure::count_errors $dco $div 16
} -result 0

test count-short-period {a period of fifteen is counted, at either end} -body {
    set dco [dco_edges 70]
    set early [lmap k {15 30 46 62} { expr {[lindex $dco $k] + 30e-12} }]
    set late [lmap k {15 31 47 62} { expr {[lindex $dco $k] + 30e-12} }]
    list [loopmeasure::count_errors $dco $early 16] [loopmeasure::count_errors $dco $late 16]
} -result {1 1}

test count-double {a DIV period twice as long counts as an error} -body {
    set dco [dco_edges 70]
    loopmeasure::count_errors $dco [lmap k {15 47 63} { expr {[lindex $dco $k] + 30e-12} }] 16
} -result 1

test count-span {DCO edges that stop before the last DIV edge fail} -body {
    loopmeasure::count_errors [dco_edges 20] {2e-9 4.5e-9} 16
} -returnCodes error -match glob -result {*do not span*}

test sign-right {FINE falls as the code rises and rises as it falls} -body {
    loopmeasure::sign_errors {42 43 43 41} {300 300 297 297} {300 297 297 303}
} -result {0 2}

test sign-wrong-either-way {FINE moving with the code is an error, up or down} -body {
    list [loopmeasure::sign_errors {42 44} {300 300} {300 306}] \
        [loopmeasure::sign_errors {42 40} {300 300} {300 294}]
} -result {{1 1} {1 1}}

test sign-no-update {a code move with no FINE update is an error} -body {
    loopmeasure::sign_errors {42 43} {300 300} {300 300}
} -result {1 1}

test sign-dead-zone {a held code is not judged, whatever FINE does} -body {
    loopmeasure::sign_errors {42 42 42} {300 300 301} {300 301 302}
} -result {0 0}

test sign-garbled {a garbled FINE value fails} -body {
    loopmeasure::sign_errors {42 43} {300 x} {300 297}
} -returnCodes error -match glob -result {not a number*}

test sign-lengths {unequal lists fail} -body {
    loopmeasure::sign_errors {42 43} {300} {300 297}
} -returnCodes error -match glob -result {*differ in count}

test response-same {identical responses agree} -body {
    set a [lmap k [kadra::range 30] { expr {115e-12 + 30e-12 * pow(0.7, $k)} }]
    loopmeasure::response_error $a $a 115e-12 115e-12
} -result 0.0

test response-references {each response is taken from its own reference} -body {
    set a [lmap k [kadra::range 30] { expr {115e-12 + 30e-12 * pow(0.7, $k)} }]
    set b [lmap x $a { expr {$x + 5e-12} }]
    list [format %.3f [loopmeasure::response_error $a $b 115e-12 120e-12]] [format %.1f [loopmeasure::response_error $a $b 115e-12 115e-12]]
} -result {0.000 16.7}

test response-tail {a run that has not settled is judged against the fixed reference} -body {
    set a [lmap k [kadra::range 30] { expr {115e-12 + 30e-12 * pow(0.7, $k) - 3e-12 * ($k > 0)} }]
    set b [lmap k [kadra::range 30] { expr {115e-12 + 30e-12 * pow(0.7, $k)} }]
    format %.1f [loopmeasure::response_error $a $b 115e-12 115e-12]
} -result 10.0

test response-half {a model with half the step differs by half the initial error} -body {
    set a [lmap k [kadra::range 30] { expr {115e-12 + 30e-12 * pow(0.7, $k)} }]
    set b [lmap k [kadra::range 30] { expr {115e-12 + 15e-12 * pow(0.7, $k)} }]
    format %.1f [loopmeasure::response_error $a $b 115e-12 115e-12]
} -result 50.0

test response-worst-either-order {the worst cycle counts wherever it lies} -body {
    set a [lrepeat 30 0.0]
    lset a 0 30e-12
    set early $a
    lset early 1 6e-12
    set late $a
    lset late 20 -6e-12
    list [format %.1f [loopmeasure::response_error $a $early 0 0]] [format %.1f [loopmeasure::response_error $a $late 0 0]]
} -result {20.0 20.0}

test response-sign {a response of the wrong sign shows as twice the error} -body {
    set a [lmap k [kadra::range 30] { expr {30e-12 * pow(0.7, $k)} }]
    set b [lmap x $a { expr {-$x} }]
    format %.0f [loopmeasure::response_error $a $b 0 0]
} -result 200

test response-lengths {responses of different length fail} -body {
    loopmeasure::response_error {1 2 3} {1 2} 0 0
} -returnCodes error -match glob -result {*measured cycles for*}

test response-garbled {a reference that is not a number fails} -body {
    loopmeasure::response_error {1 2 3} {1 2 3} 0 nan
} -returnCodes error -match glob -result {not a number*}

test response-no-error {a response that starts at its reference fails} -body {
    loopmeasure::response_error {1 2 3} {1 2 3} 1 1
} -returnCodes error -match glob -result {*no initial error}

test code-step-known {codes at 2.75 ps steps from a 3 ps offset, ends outside the window left out} -body {
    set codes {30 35 40 45 0 84}
    set lags [lmap c $codes { expr {3e-12 + 2.75e-12 * $c} }]
    format %.3f [expr {[loopmeasure::code_step $codes $lags 84] * 1e12}]
} -result 2.750

test code-step-quantized {codes rounded from lags spread over ten steps give the step within 1 %} -body {
    set lags {}
    set codes {}
    for {set k 0} {$k < 200} {incr k} {
        set lag [expr {110e-12 + 27.5e-12 * $k / 200.0}]
        lappend lags $lag
        lappend codes [expr {floor(($lag - 1.3e-12) / 2.75e-12) + 1}]
    }
    expr {abs([loopmeasure::code_step $codes $lags 84] - 2.75e-12) < 0.0275e-12}
} -result 1

test code-step-flat {lags that never move fail} -body {
    loopmeasure::code_step {41 42 43} {115e-12 115e-12 115e-12} 84
} -returnCodes error -match glob -result {*do not vary}

test code-step-falling {codes that fall as the lag rises fail} -body {
    loopmeasure::code_step {43 42 41} {115e-12 116e-12 117e-12} 84
} -returnCodes error -match glob -result {*do not rise*}

# DCO PERIOD FIT

test period-fit-periods {periods from the recorded frequencies} -body {
    set kadra::recorded [dict create {58 128} 6.4 {58 384} 6.25]
    kadra::period_fit 58
} -result {FINE_LOW 128 FINE_HIGH 384 PERIOD_LOW_FS 156250 PERIOD_HIGH_FS 160000}

test period-fit-missing {a band with no runs fails} -body {
    set kadra::recorded [dict create {58 128} 6.4]
    kadra::period_fit 58
} -returnCodes error -match glob -result {no DCO run at band 58 fine 384*}

test fit-period-slope {the period is linear in FINE, a larger code slower} -body {
    set fit {FINE_LOW 128 FINE_HIGH 384 PERIOD_LOW_FS 156250 PERIOD_HIGH_FS 160000}
    lmap fine {128 256 384} { format %.3f [expr {[kadra::fit_period $fit $fine] * 1e12}] }
} -result {156.250 158.125 160.000}

test model-set-row {the model row reproduces the fitted periods} -body {
    set fit {FINE_LOW 128 FINE_HIGH 384 PERIOD_LOW_FS 156250 PERIOD_HIGH_FS 160000}
    set set [kadra::model_set tt $fit 2.75 3.0 30.0 test]
    lassign [lindex [dict get $set table] 58] fast slow
    list [llength [dict get $set table]] [format %.4f [expr {1e3 / $fast}]] [format %.4f [expr {1e3 / $slow}]]
} -result {128 154.3750 161.8604}

# FIRST FINE UPDATE

test first-update-on-time {FINE first moves at the update from the placed edge} -body {
    kadra::check_first_update [file join $here cases loop_fine_move.txt] 1e-9 1
} -result {}

test first-update-early {a move before the placed edge's update fails} -body {
    kadra::check_first_update [file join $here cases loop_fine_move.txt] 2.5e-9
} -returnCodes error -match glob -result {FINE first moved at 7.260 ns*}

test first-update-late {with STRICT a first move after that update fails} -body {
    kadra::check_first_update [file join $here cases loop_fine_move.txt] 0 1
} -returnCodes error -match glob -result {FINE first moved at 7.260 ns*}

test first-update-garbled {a garbled waveform fails} -body {
    kadra::check_first_update [file join $here cases loop_fine_garbled.txt] 3.5e-9
} -returnCodes error -match glob -result {not a finite number*}

cleanupTests
