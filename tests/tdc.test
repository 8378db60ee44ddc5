package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib spicerun.tcl]
source [file join $root benches lib tdc.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Tap times of an ideal Vernier: X_i = i tau1, Y_j = j tau2, tau1 = 9 d, tau2 = 8 d.
proc ideal_taps {step} {
    set x {}
    set y {}
    for {set i 0} {$i <= 16} {incr i} { lappend x [expr {9 * $i * $step}] }
    for {set j 0} {$j <= 9} {incr j} { lappend y [expr {8 * $j * $step}] }
    return [list $x $y]
}

# ARBITER MAP

test tdc-arbiters-map "84 arbiters at 9i - 8j = m inside the lines" -body {
    set bad 0
    foreach pair [tdc::arbiters] {
        lassign $pair m i j
        if {9 * $i - 8 * $j != $m || $i > 16 || $j > 8 || $i < 0 || $j < 0} { incr bad }
    }
    list [llength [tdc::arbiters]] $bad [lindex [tdc::arbiters] 83]
} -result {84 0 {83 11 2}}

# CROSSINGS
# tdc_edges.txt is 0.7 V, rising from 0 at 100 ps to 0.7 V at 120 ps and falling
# from 0.7 V at 300 ps to 0 at 340 ps.

test tdc-crossing-rise "rising edge at mid-rail" -body {
    lassign [spicerun::read_table [file join $cases tdc_edges.txt]] times wave
    near [tdc::crossing $times $wave 0.35 rise] 110e-12 1e-16
} -result 1

test tdc-crossing-fall "falling edge, not the rising one" -body {
    lassign [spicerun::read_table [file join $cases tdc_edges.txt]] times wave
    near [tdc::crossing $times $wave 0.35 fall] 320e-12 1e-16
} -result 1

test tdc-crossing-after "a crossing before the start time is skipped" -body {
    tdc::crossing {0 1 2 3 4} {0 1 0 1 0} 0.5 rise 1.5
} -result 2.5

test tdc-crossing-none "no crossing fails" -body {
    tdc::crossing {0 1 2} {0 0.1 0.2} 0.35 rise
} -returnCodes error -match glob -result "no rise crossing*"

test tdc-crossing-direction "unknown direction fails" -body {
    tdc::crossing {0 1 2} {0 1 0} 0.5 up
} -returnCodes error -match glob -result "direction must be*"

test tdc-crossing-lengths "unequal columns fail" -body {
    tdc::crossing {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result "*differ in length"

test tdc-edges-garbled "garbled waveform file fails" -body {
    spicerun::read_table [file join $cases tdc_garbled.txt]
} -returnCodes error -match glob -result "*7.0O0000e-01"

test tdc-edges-missing "missing waveform file fails" -body {
    spicerun::read_table [file join $cases tdc_absent.txt]
} -returnCodes error -match glob -result "missing waveform file*"

# CHARGE

test tdc-integral-known "2 uA for 30 ps inside the window is 60 aC" -body {
    set times {0 10e-12 10.001e-12 40e-12 40.001e-12 100e-12}
    set current {0 0 2e-6 2e-6 0 0}
    near [tdc::integral $times $current 0 100e-12] 60e-18 0.01e-18
} -result 1

test tdc-integral-sign "down current gives negative charge" -body {
    expr {[tdc::integral {0 1 2 3} {0 -1 -1 0} 0 3] < 0}
} -result 1

test tdc-integral-clipped "window edges interpolate" -body {
    tdc::integral {0 10} {1 1} 2 5
} -result 3.0

test tdc-integral-outside "window beyond the waveform fails" -body {
    tdc::integral {0 1 2} {0 1 0} 0 3
} -returnCodes error -match glob -result "*outside the waveform"

test tdc-power-known "10 uA drawn for a full period at 0.7 V is 7 uW" -body {
    near [tdc::cycle_power {0 1e-9 2.5e-9} {-10e-6 -10e-6 -10e-6} 0.7] 7e-6 1e-12
} -result 1

test tdc-power-short "a run short of a period counts its final current" -body {
    near [tdc::cycle_power {0 1e-9 2e-9} {-20e-6 -20e-6 -10e-6} 0.7] [expr {0.7 * (20e-6 * 1e-9 + 15e-6 * 1e-9 + 10e-6 * 0.5e-9) / 2.5e-9}] 1e-12
} -result 1

# THRESHOLDS AND LINEARITY

test tdc-thresholds-ideal "ideal taps give m steps" -body {
    lassign [ideal_taps 2.75e-12] x y
    set t [tdc::thresholds $x $y [lrepeat 84 0.0]]
    list [near [lindex $t 0] 0 1e-18] [near [lindex $t 42] 115.5e-12 1e-18] \
        [near [lindex $t 83] 228.25e-12 1e-18]
} -result {1 1 1}

test tdc-thresholds-offset "offsets add to each threshold" -body {
    lassign [ideal_taps 2.75e-12] x y
    set offsets [concat {1e-12} [lrepeat 83 0.5e-12]]
    set t [tdc::thresholds $x $y $offsets]
    list [near [lindex $t 0] 1e-12 1e-18] [near [lindex $t 1] 3.25e-12 1e-18]
} -result {1 1}

test tdc-thresholds-swapped "Y arriving later lowers the threshold" -body {
    set x [lrepeat 17 0.0]
    set y [lrepeat 10 0.0]
    lset y 0 5e-12
    near [lindex [tdc::thresholds $x $y [lrepeat 84 0.0]] 0] -5e-12 1e-18
} -result 1

test tdc-thresholds-short "missing taps fail" -body {
    tdc::thresholds [lrepeat 16 0.0] [lrepeat 10 0.0] [lrepeat 84 0.0]
} -returnCodes error -match glob -result "need 17 X tap times*"

test tdc-thresholds-offsets "wrong offset count fails" -body {
    lassign [ideal_taps 2.75e-12] x y
    tdc::thresholds $x $y [lrepeat 83 0.0]
} -returnCodes error -match glob -result "need 84 offsets*"

test tdc-linearity-ideal "ideal line: step, range, no INL" -body {
    set t {}
    for {set m 0} {$m < 84} {incr m} { lappend t [expr {$m * 2.75e-12}] }
    set r [tdc::linearity $t]
    list [near [dict get $r step] 2.75e-12 1e-18] [near [dict get $r range] 228.25e-12 1e-17] \
        [near [dict get $r inl] 0 1e-9]
} -result {1 1 1}

# A symmetric bow of 1 LSB, m (83 - m) / (83 * 83 / 4). The least-squares line
# through it is flat at its mean (2/3 LSB for a continuous parabola, 0.6586 for
# these 84 points), so the worst INL is at the ends.
test tdc-linearity-bow "bow of 1 LSB gives the least-squares INL" -body {
    set t {}
    for {set m 0} {$m < 84} {incr m} {
        lappend t [expr {($m + $m * (83 - $m) / (83.0 * 83.0 / 4)) * 1e-12}]
    }
    set r [tdc::linearity $t]
    list [near [dict get $r inl] -0.6586 0.001] [expr {[dict get $r inl_code] in {0 83}}]
} -result {1 1}

test tdc-linearity-worst-late "a late spike wins over an early smaller one" -body {
    set t {}
    for {set m 0} {$m < 84} {incr m} { lappend t [expr {$m * 1.0}] }
    lset t 10 [expr {10 + 0.3}]
    lset t 60 [expr {60 - 0.5}]
    set r [tdc::linearity $t]
    list [dict get $r inl_code] [expr {[dict get $r inl] < -0.45}]
} -result {60 1}

test tdc-linearity-worst-early "an early spike wins over a later smaller one" -body {
    set t {}
    for {set m 0} {$m < 84} {incr m} { lappend t [expr {$m * 1.0}] }
    lset t 10 [expr {10 + 0.5}]
    lset t 60 [expr {60 - 0.3}]
    set r [tdc::linearity $t]
    list [dict get $r inl_code] [expr {[dict get $r inl] > 0.45}]
} -result {10 1}

test tdc-linearity-step-scale "INL is in steps, so doubling the step keeps it" -body {
    set a {}; set b {}
    for {set m 0} {$m < 84} {incr m} {
        set bump [expr {$m == 40 ? 0.4 : 0.0}]
        lappend a [expr {$m + $bump}]
        lappend b [expr {2 * ($m + $bump)}]
    }
    near [dict get [tdc::linearity $a] inl] [dict get [tdc::linearity $b] inl] 1e-9
} -result 1

test tdc-linearity-garbled "non-numeric threshold fails" -body {
    tdc::linearity {0 1 x 3}
} -returnCodes error -match glob -result "threshold is not a number*"

test tdc-linearity-falling "thresholds falling with the code fail" -body {
    tdc::linearity {3 2 1 0}
} -returnCodes error -match glob -result "*do not rise*"

# RATIO ERROR

test tdc-ratio-ideal "ideal taps have no ratio error" -body {
    lassign [ideal_taps 2.75e-12] x y
    near [tdc::ratio_error $x $y] 0 1e-18
} -result 1

test tdc-ratio-sign "slow line Y gives a negative error" -body {
    lassign [ideal_taps 2.75e-12] x y
    lset y 9 [expr {[lindex $y 9] + 1e-12}]
    near [tdc::ratio_error $x $y] -1e-12 1e-18
} -result 1

test tdc-ratio-short "missing Y9 fails" -body {
    lassign [ideal_taps 2.75e-12] x y
    tdc::ratio_error $x [lrange $y 0 8]
} -returnCodes error -match glob -result "need X0..X8 and Y0..Y9"

# SEARCHES

proc cubic {x} { expr {($x - 0.3) * (1 + 4 * ($x - 0.3) * ($x - 0.3))} }
proc falling {code} { expr {40.0 - $code} }

test tdc-zero-known "secant finds the zero of a cubic" -body {
    lassign [tdc::find_zero cubic 0.7 0.6 1e-6 12] x evaluations
    list [near $x 0.3 1e-5] [expr {[llength $evaluations] <= 12}]
} -result {1 1}

test tdc-zero-other-side "same zero from the other end" -body {
    lassign [tdc::find_zero cubic 0.0 0.05 1e-6 12] x evaluations
    near $x 0.3 1e-5
} -result 1

test tdc-zero-limit "too few evaluations fail" -body {
    tdc::find_zero cubic 0.7 0.69 1e-9 3
} -returnCodes error -match glob -result "no zero within 3*"

test tdc-newton-known "the step to the zero of a line" -body {
    near [tdc::newton_step 2e8 -4e11 1e-4 0.01] 0.5e-3 1e-12
} -result 1

test tdc-newton-short "a step below the shortest is lengthened, keeping its sign" -body {
    list [tdc::newton_step 1e6 1e11 1e-4 0.01] [tdc::newton_step 0 1e11 1e-4 0.01]
} -result {-0.0001 0.0001}

test tdc-newton-long "a step beyond the longest is cut" -body {
    tdc::newton_step 1e12 -1e11 1e-4 0.01
} -result 0.01

test tdc-newton-flat "a zero slope fails" -body {
    tdc::newton_step 1e6 0 1e-4 0.01
} -returnCodes error -result "zero slope"

test tdc-speed-sign "a fast line Y with down charge reads positive" -body {
    list [expr {[tdc::speed_error 150e-12 -400e-18 8e-6] > 0}] [expr {[tdc::speed_error 250e-12 400e-18 8e-6] < 0}]
} -result {1 1}

test tdc-speed-zero "no charge, no error" -body {
    tdc::speed_error 198e-12 0.0 8e-6
} -result 0.0

test tdc-speed-known "100 ps short of 200 ps" -body {
    near [tdc::speed_error 100e-12 -800e-18 8e-6] [expr {1 / 100e-12 - 1 / 200e-12}] 1
} -result 1

test tdc-speed-impossible "a charge beyond any delay fails" -body {
    tdc::speed_error 100e-12 1e-15 8e-6
} -returnCodes error -match glob -result "no line Y delay*"

test tdc-code-known "nearest code to a target" -body {
    list [tdc::search_code falling 24.6 31] [tdc::search_code falling 24.4 31]
} -result {{15 25.0} {16 24.0}}

test tdc-code-ends "targets beyond the range give the end codes" -body {
    list [lindex [tdc::search_code falling 50 31] 0] [lindex [tdc::search_code falling 1 31] 0]
} -result {0 31}

test tdc-code-rising "a value rising with the code fails" -body {
    tdc::search_code {expr 1.0 +} 10 31
} -returnCodes error -match glob -result "*does not fall*"

# tau1 of a trim DAC whose current rises a little less than linearly
proc line_x_model {code} {
    incr ::line_x_calls
    expr {36.3 / (1.0 + 0.0265 * $code - 0.00012 * $code * $code)}
}

test tdc-interpolate-same "the same code as the bisection for every target" -body {
    set differ {}
    for {set target 19.0} {$target <= 37.0} {set target [expr {$target + 0.05}]} {
        if {[tdc::interpolate_code line_x_model $target 31] ne [tdc::search_code line_x_model $target 31]} {
            lappend differ $target
        }
    }
    set differ
} -result {}

test tdc-interpolate-fewer "no more runs than the bisection" -body {
    set worse {}
    for {set target 19.0} {$target <= 37.0} {set target [expr {$target + 0.05}]} {
        set ::line_x_calls 0
        tdc::interpolate_code line_x_model $target 31
        set interpolated $::line_x_calls
        set ::line_x_calls 0
        tdc::search_code line_x_model $target 31
        if {$interpolated > $::line_x_calls} { lappend worse $target }
    }
    set worse
} -result {}

test tdc-interpolate-known "nearest code to a target" -body {
    list [tdc::interpolate_code falling 24.6 31] [tdc::interpolate_code falling 24.4 31]
} -result {{15 25.0} {16 24.0}}

test tdc-interpolate-ends "targets beyond the range give the end codes" -body {
    list [lindex [tdc::interpolate_code falling 50 31] 0] [lindex [tdc::interpolate_code falling 1 31] 0]
} -result {0 31}

test tdc-interpolate-negative "a value that is not positive fails" -body {
    tdc::interpolate_code {expr 10.0 -} 5 31
} -returnCodes error -match glob -result "*not positive*"

test tdc-options-source-stepping "every deck skips gmin stepping" -body {
    list [regexp {gminsteps=0} [tdc::options]] [regexp {gminsteps=0} [tdc::conversion_deck "" 16 0.4 1e-9]] \
        [regexp {rshunt=1e14} [tdc::options 1e14]]
} -result {1 1 1}

test tdc-trim-known "a code already run is not run again" -body {
    tdc::line_x_known "" {0 30e-12 31 20e-12} 31
} -result 20e-12

test tdc-trim-range "trim code outside 0 to 31 fails" -body {
    tdc::trim_sources 32
} -returnCodes error -match glob -result "trim code must be*"

test tdc-trim-bits "code 19 sets trim4, trim1 and trim0" -body {
    regexp -all {\{vdd\}} [tdc::trim_sources 19]
} -result 3

# RESET WINDOW
# rstb falls at 1.65 ns and rises at 2.30 ns, setb falls at 1.05 ns and rises
# at 1.70 ns, both as 10 ps ramps.

proc ramp_wave {edges} {
    set times {0}
    set values {0.7}
    foreach {start level} $edges {
        lappend times [expr {$start - 5e-12}] [expr {$start + 5e-12}]
        lappend values [lindex $values end] $level
    }
    lappend times 3e-9
    lappend values [lindex $values end]
    return [list $times $values]
}

proc reset_waves {rstb_rise setb_rise} {
    lassign [ramp_wave [list 1.65e-9 0 $rstb_rise 0.7]] rstb_times rstb
    lassign [ramp_wave [list 1.05e-9 0 $setb_rise 0.7]] setb_times setb
    set times [lsort -real -unique [concat $rstb_times $setb_times]]
    set rstb [lmap t $times {tdc::sample $rstb_times $rstb $t}]
    set setb [lmap t $times {tdc::sample $setb_times $setb $t}]
    return [list $times $rstb $setb]
}

test tdc-reset-end-rstb "the reset ends when rstb is high again" -body {
    lassign [reset_waves 2.30e-9 1.70e-9] times rstb setb
    near [tdc::reset_end $times $rstb $setb 2.05e-9 1.98e-9 0.35 0.05e-9] 2.30e-9 1e-15
} -result 1

test tdc-reset-end-line "a line falling last ends the reset" -body {
    lassign [reset_waves 2.30e-9 1.70e-9] times rstb setb
    near [tdc::reset_end $times $rstb $setb 2.05e-9 2.41e-9 0.35 0.05e-9] 2.41e-9 1e-15
} -result 1

test tdc-reset-end-setb "a late backup set ends the reset" -body {
    lassign [reset_waves 2.30e-9 2.45e-9] times rstb setb
    near [tdc::reset_end $times $rstb $setb 2.05e-9 1.98e-9 0.35 0.05e-9] 2.45e-9 1e-15
} -result 1

test tdc-reset-end-stuck "rstb that never rises again fails" -body {
    lassign [ramp_wave {1.65e-9 0}] times rstb
    tdc::reset_end $times $rstb $rstb 2.05e-9 1.98e-9 0.35 0.05e-9
} -returnCodes error -match glob -result "rstb does not fall and rise again*"

test tdc-reset-end-garbled "a line time that is not a number fails" -body {
    lassign [reset_waves 2.30e-9 1.70e-9] times rstb setb
    tdc::reset_end $times $rstb $setb 2.05e-9 abc 0.35 0.05e-9
} -returnCodes error -match glob -result "*not a time*"

test tdc-reset-margin-second "the second window is the worse" -body {
    lassign [tdc::reset_margin {2.30e-9 4.90e-9} {0.06e-9 2.56e-9 5.06e-9}] margin cycle
    list [near $margin 0.16e-9 1e-15] $cycle
} -result {1 2}

test tdc-reset-margin-first "the first window is the worse" -body {
    lassign [tdc::reset_margin {2.40e-9 4.80e-9} {0.06e-9 2.56e-9 5.06e-9}] margin cycle
    list [near $margin 0.16e-9 1e-15] $cycle
} -result {1 1}

test tdc-reset-margin-last "a window with no later edge is left out" -body {
    lassign [tdc::reset_margin {2.30e-9 4.90e-9 7.30e-9} {0.06e-9 2.56e-9 5.06e-9}] margin cycle
    list [near $margin 0.16e-9 1e-15] $cycle
} -result {1 2}

test tdc-reset-margin-none "no edge after any window fails" -body {
    tdc::reset_margin {2.30e-9} {0.06e-9}
} -returnCodes error -match glob -result "no REF edge after*"

test tdc-reset-margin-garbled "a garbled end fails" -body {
    tdc::reset_margin {2.30e-9 x} {0.06e-9 2.56e-9 5.06e-9}
} -returnCodes error -match glob -result "not a time*"

test tdc-rising-edges "every rising crossing in order" -body {
    lmap edge [tdc::rising_edges {0 1 2 3 4 5} {0 1 0 1 0 1} 0.5] { format %.1f $edge }
} -result {0.5 2.5 4.5}

# DLL CLOSED LOOP
# tdc_dll_loop.txt holds two cycles at 0.7 V: dll_en rising at 0.21 ns, X8
# falling at 1.90 and 4.40 ns, Y9 at 1.82 and 4.35 ns, and vctrl stepping down
# from 0.70 V to 0.69 V after the first comparison.

set env(SIGNOFF_VDD) 0.7

test tdc-dll-loop-known "falling-edge errors, comparison times and vctrl" -body {
    set loop [tdc::read_dll_loop [file join $cases tdc_dll_loop.txt] 2]
    lassign [dict get $loop errors] first second
    lassign [dict get $loop times] t1 t2
    lassign [dict get $loop vctrl] v1 v2
    list [near [dict get $loop enable] 0.21e-9 1e-15] [near $first 80e-12 1e-15] \
        [near $second 50e-12 1e-15] [near $t1 1.90e-9 1e-15] [near $t2 4.40e-9 1e-15] \
        [near $v1 0.70 1e-9] [near $v2 0.69 1e-9]
} -result {1 1 1 1 1 1 1}

test tdc-dll-loop-sign "Y9 falling after X8 reads negative" -body {
    lassign [tdc::falling_errors {0 1e-9 1.01e-9 1.1e-9 1.11e-9 3e-9} {0.7 0.7 0 0 0 0} {0.7 0.7 0.7 0.7 0 0} 0.35 0.5e-9 1] edge
    near [lindex $edge 1] -100e-12 1e-15
} -result 1

test tdc-dll-loop-no-edge "a cycle without a Y9 falling edge fails" -body {
    tdc::read_dll_loop [file join $cases tdc_dll_loop_no_edge.txt] 2
} -returnCodes error -match glob -result "no Y9 falling edge in cycle 2"

test tdc-dll-loop-short "more cycles than the run holds fail" -body {
    tdc::read_dll_loop [file join $cases tdc_dll_loop.txt] 3
} -returnCodes error -match glob -result "no X8 falling edge in cycle 3"

test tdc-dll-loop-garbled "a garbled closed-loop file fails" -body {
    tdc::read_dll_loop [file join $cases tdc_dll_loop_garbled.txt] 2
} -returnCodes error -match glob -result "odd column count*"

test tdc-settle-known "settles at the first value that stays in the band" -body {
    tdc::settle {10 5 2.5 1.2 0.6 0.3 0.1 0.05 0 0 0 0 0 0} 0.2 4
} -result {6 0.0}

test tdc-settle-late "a late excursion wins over an early one" -body {
    lindex [tdc::settle {0 3 0 0 0 0.5 0 0 0 0 0 0 0 0} 0.2 4] 0
} -result 6

test tdc-settle-early "an early excursion alone sets the index" -body {
    lindex [tdc::settle {0 0.5 0 0 0 0 0 0 0 0 0 0 0 0} 0.2 4] 0
} -result 2

test tdc-settle-drifting "a run that still drifts has not settled" -body {
    tdc::settle {1.0 0.9 0.8 0.7 0.6 0.5 0.4 0.3 0.2 0.1} 0.2 4
} -returnCodes error -match glob -result "not settled*"

test tdc-settle-garbled "a garbled value fails" -body {
    tdc::settle {1 0 0 0 x 0 0 0 0 0} 0.2 4
} -returnCodes error -match glob -result "not a number*"

test tdc-settle-short "too few values fail" -body {
    tdc::settle {0 0 0} 0.2 4
} -returnCodes error -match glob -result "need at least 8*"

# 1 mV at 200 ps/V is 0.2 ps, 0.0727 of a 2.75 ps step.
test tdc-lock-distance-known "control difference in steps" -body {
    list [near [tdc::lock_distance 0.401 0.400 -200e-12 2.75e-12] 0.072727 1e-5] \
        [near [tdc::lock_distance 0.400 0.401 -200e-12 2.75e-12] 0.072727 1e-5]
} -result {1 1}

test tdc-lock-distance-garbled "a garbled lock point fails" -body {
    tdc::lock_distance 0.4 {} -200e-12 2.75e-12
} -returnCodes error -match glob -result "not a number*"

test tdc-lock-distance-step "a zero step fails" -body {
    tdc::lock_distance 0.4 0.41 -200e-12 0
} -returnCodes error -match glob -result "step must be positive*"

# PERIOD CHARGE AND RIPPLE

# 10 uA for 50 ps in a 0.7 ns window, and 1 nA of leakage before it and for
# the other 1.8 ns of the period.
test tdc-period-charge-known "pulse charge plus the quiet current over the rest of the period" -body {
    set times {0.5e-9 1.7e-9 1.70001e-9 1.75e-9 1.75001e-9 2.3e-9}
    set current {1e-9 1e-9 10e-6 10e-6 1e-9 1e-9}
    near [tdc::period_charge $times $current 1.6e-9 2.3e-9] [expr {10e-6 * 50e-12 + 1e-9 * 2.5e-9}] 0.1e-18
} -result 1

test tdc-period-charge-sign "leakage out of vctrl counts against an up pulse" -body {
    set times {0 1e-9 1.00001e-9 1.1e-9 1.10001e-9 1.5e-9}
    set current {-2e-9 -2e-9 1e-6 1e-6 -2e-9 -2e-9}
    near [tdc::period_charge $times $current 0.6e-9 1.5e-9] [expr {1e-6 * 0.1e-9 - 2e-9 * 2.4e-9}] 0.1e-18
} -result 1

test tdc-period-charge-ringing "current ringing at the end of the run does not count for the rest of the period" -body {
    set times {0.5e-9 1.7e-9 1.70001e-9 1.75e-9 1.75001e-9 2.2e-9 2.21e-9 2.22e-9 2.23e-9 2.24e-9 2.25e-9}
    set current {1e-9 1e-9 10e-6 10e-6 1e-9 1e-9 0.4e-6 -0.4e-6 0.4e-6 -0.4e-6 0.4e-6}
    set charge [tdc::period_charge $times $current 1.6e-9 2.25e-9]
    expr {abs($charge - (10e-6 * 50e-12 + 1e-9 * 2.5e-9)) < 5e-18}
} -result 1

test tdc-period-charge-early "a window with no quiet stretch before it fails" -body {
    tdc::period_charge {0.2e-9 1e-9 2e-9} {0 0 0} 0.3e-9 2e-9
} -returnCodes error -match glob -result "integration window*outside the waveform"

test tdc-period-charge-long "a window longer than a period fails" -body {
    tdc::period_charge {0 3e-9 4e-9} {0 0 0} 0.6e-9 3.2e-9
} -returnCodes error -match glob -result "*longer than a period"

test tdc-period-charge-garbled "a garbled sample fails" -body {
    tdc::period_charge {0 1e-9 2e-9} {0 0 x} 0.6e-9 2e-9
} -returnCodes error -match glob -result "not a number*"

# vctrl at 0.400 V, a 3 mV dip at 1.0 ns and a 2 mV pump kick after the
# comparison at 2.0 ns.
set ripple_times {0 0.5e-9 1.0e-9 1.2e-9 2.0e-9 2.1e-9 2.2e-9 2.5e-9}
set ripple_wave {0.400 0.400 0.397 0.400 0.400 0.402 0.400 0.400}

test tdc-ripple-known "swing over the cycle and excursion before the comparison" -body {
    lassign [tdc::ripple $ripple_times $ripple_wave 0 2.5e-9 2.0e-9] swing excursion
    list [near $swing 0.005 1e-9] [near $excursion 0.003 1e-9]
} -result {1 1}

test tdc-ripple-after "a kick after the comparison is in the swing only" -body {
    lassign [tdc::ripple $ripple_times {0.400 0.400 0.400 0.400 0.400 0.404 0.400 0.400} 0 2.5e-9 2.0e-9] swing excursion
    list [near $swing 0.004 1e-9] [near $excursion 0 1e-9]
} -result {1 1}

test tdc-ripple-rise "a rise before the comparison counts as much as a dip" -body {
    lassign [tdc::ripple $ripple_times {0.400 0.400 0.403 0.400 0.400 0.400 0.400 0.400} 0 2.5e-9 2.0e-9] swing excursion
    near $excursion 0.003 1e-9
} -result 1

test tdc-ripple-outside "a cycle beyond the waveform fails" -body {
    tdc::ripple $ripple_times $ripple_wave 0 3e-9 2.0e-9
} -returnCodes error -match glob -result "cycle * is outside the waveform"

test tdc-ripple-comparison "a comparison outside the cycle fails" -body {
    tdc::ripple $ripple_times $ripple_wave 0 2.5e-9 2.6e-9
} -returnCodes error -match glob -result "comparison at * is outside*"

test tdc-ripple-garbled "a garbled value fails" -body {
    tdc::ripple $ripple_times {0.4 0.4 x 0.4 0.4 0.4 0.4 0.4} 0 2.5e-9 2.0e-9
} -returnCodes error -match glob -result "not a number*"

test tdc-dll-loop-ripple "the case file's last cycle holds its vctrl step" -body {
    set loop [tdc::read_dll_loop [file join $cases tdc_dll_loop.txt] 2]
    lassign [dict get $loop ripple] swing excursion
    list [expr {$swing >= 0}] [expr {$excursion >= 0}]
} -result {1 1}

test tdc-swing-window "peak to peak inside the window only" -body {
    near [tdc::swing {0 1 2 3 4 5} {0.2 0.3 0.1 0.25 0.9 0.2} 1 3] 0.2 1e-12
} -result 1

test tdc-swing-outside "a window beyond the wave fails" -body {
    tdc::swing {0 1 2} {0 0 0} 1 3
} -returnCodes error -match glob -result "*outside the waveform"

test tdc-swing-nan "a value that is not a number fails" -body {
    tdc::swing {0 1 2} {0 nan 0} 0 2
} -returnCodes error -match glob -result "not a number*"

test tdc-power-later-cycle "a later cycle's power counts from its own start" -body {
    near [tdc::cycle_power {0 2.5e-9 2.6e-9 5e-9} {0 0 -10e-6 -10e-6} 0.7 2.5e-9] [expr {0.7 * 10e-6 * (0.05e-9 + 2.4e-9) / 2.5e-9}] 1e-12
} -result 1


# SETTLED STOP OF THE CLOSED LOOP
# Sources stand in for the DLL: X8 falls at 0.75 of a period after each REF
# edge, and Y9 earlier by the error of that cycle in a case file (ps, one a
# line, "none" where Y9 does not fall). ngspice runs the control section of
# tdc::settle_control on them with the bench's band and keep.

proc settle_case {name} {
    set in [open [file join $::cases $name] r]
    set errors {}
    foreach line [split [read $in] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        lappend errors $line
    }
    close $in
    return $errors
}

proc settle_deck {errors cycles margin} {
    set delay $tdc::ref_delay
    set period $tdc::ref_period
    set text "settled stop\nVx8 x8 0 pulse(0 0.7 $delay 20p 20p 1.845n $period)\n"
    set points {0 0}
    set n 0
    foreach error $errors {
        set rise [expr {$delay + $n * $period}]
        lappend points $rise [lindex $points end] [expr {$rise + 20e-12}] 0.7
        if {$error ne "none"} {
            set fall [expr {$delay + 0.75 * $period + $n * $period - $error * 1e-12}]
            lappend points [expr {$fall - 10e-12}] 0.7 [expr {$fall + 10e-12}] 0
        }
        incr n
    }
    append text "Vy9 y9 0 pwl([join $points])\nVvctrl vctrl 0 0.4\nVdll_en dll_en 0 0.7\n"
    append text ".tran 1p [tdc::loop_stop $cycles] 0 10p\n"
    append text [tdc::settle_control $cycles "v(vctrl) v(x8) v(y9) v(dll_en)" 0.275e-12 4 $margin]
    return "$text.end\n"
}

proc settle_run {name cycles margin} {
    spicerun::run settle [settle_deck [settle_case $name] $cycles $margin]
    return [tdc::read_dll_loop [file join $::env(SIGNOFF_DIR) dll_loop.txt]]
}

set settle_setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file join [temporaryDirectory] tdc_settle]
}
set settle_cleanup {
    file delete -force [file join [temporaryDirectory] tdc_settle]
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
}

test tdc-settle-stop-known "the run ends 2 keep + margin cycles after the settling cycle" -setup $settle_setup -body {
    set loop [settle_run tdc_settle_run.txt 24 2]
    set errors [dict get $loop errors]
    lassign [tdc::settle $errors 0.275e-12 4] index final
    set shorter [llength [dict get [settle_run tdc_settle_run.txt 24 0] errors]]
    list [llength $errors] $index [near $final 0 1e-15] [near [lindex $errors 0] 40e-12 1e-15] \
        [near [lindex $errors 7] 0.3e-12 1e-15] $shorter
} -cleanup $settle_cleanup -result {18 8 1 1 1 16}

test tdc-settle-stop-cap "a run that never settles runs to the cap and does not settle" -setup $settle_setup -body {
    set errors [dict get [settle_run tdc_settle_drift.txt 14 2] errors]
    list [llength $errors] [catch {tdc::settle $errors 0.275e-12 4} message] $message
} -cleanup $settle_cleanup -match glob -result {14 1 {not settled*}}

test tdc-settle-stop-no-edge "a cycle without a Y9 falling edge fails the run" -setup $settle_setup -body {
    settle_run tdc_settle_no_edge.txt 12 2
} -cleanup $settle_cleanup -returnCodes error -match glob -result "ngspice reported 'Error:'*"

test tdc-settle-control-band "a band that is not a positive number fails" -body {
    tdc::settle_control 40 "v(x8) v(y9)" x 4 2
} -returnCodes error -match glob -result "band must be positive*"

test tdc-settle-control-short "a cap below 2 keep + margin fails" -body {
    tdc::settle_control 9 "v(x8) v(y9)" 0.275e-12 4 2
} -returnCodes error -result "9 cycles cannot hold 10 settled ones"

test tdc-loop-cycles-known "a run ending just past a cycle's end holds that many cycles" -body {
    list [tdc::loop_cycles [expr {[tdc::loop_stop 18] + 1e-12}]] [tdc::loop_cycles [tdc::loop_stop 40]]
} -result {18 40}

test tdc-loop-cycles-cut "a run cut short between cycle ends fails" -body {
    tdc::loop_cycles [expr {[tdc::loop_stop 18] + 1e-9}]
} -returnCodes error -match glob -result "the run ends at * not at the end of a cycle"

test tdc-loop-cycles-garbled "a run end that is not a time fails" -body {
    tdc::loop_cycles abc
} -returnCodes error -match glob -result "run end is not a time*"

test tdc-dll-loop-counted "a file that ends between cycle ends fails when its cycles are counted" -body {
    tdc::read_dll_loop [file join $cases tdc_dll_loop.txt]
} -returnCodes error -match glob -result "the run ends at 5.5*"

# CHAINS OF RUNS
# Small RC decks stand in for the bench's, run one at a time so that the
# order in which they start is fixed.

proc rc_deck {{extra ""}} {
    return "rc\nV1 a 0 pulse(0 0.7 5p 10p 10p 20p 100p)\nR1 a b 1k\nC1 b 0 1f\n$extra.tran 1p 50p\n.control\nrun\nwrdata rc.txt v(b)\n.endc\n.end\n"
}

set chain_setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file join [temporaryDirectory] tdc_chains]
    set saved_workers $tdc::workers
    set tdc::workers 1
    set tdc::costs [dict create]
    set ::chain_log {}
}
set chain_cleanup {
    file delete -force [file join [temporaryDirectory] tdc_chains]
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    set tdc::workers $saved_workers
}

proc chain_low {} {
    tdc::run_deck low_1 [rc_deck]
    lappend ::chain_log low
}

proc chain_high {} {
    set folders [tdc::await [list high_1 [rc_deck] high_2 [rc_deck]]]
    lappend ::chain_log high [lmap folder $folders { file tail $folder }]
    tdc::spawn spawned 0 chain_spawned
}

proc chain_spawned {} {
    set folder [tdc::run_deck spawned_1 [rc_deck]]
    lappend ::chain_log spawned [file exists [file join $folder rc.txt]]
}

test tdc-chains-order "a higher priority starts first, then the older deck, and a spawned chain runs" -setup $chain_setup -body {
    tdc::run_chains {low 0 chain_low high 1 chain_high}
    set ::chain_log
} -cleanup $chain_cleanup -result {high {high_1 high_2} low spawned 1}

test tdc-chains-cost "each part's runs and time points are counted" -setup $chain_setup -body {
    tdc::run_chains {high 1 chain_high}
    list [dict get $tdc::costs high runs] [expr {[dict get $tdc::costs high points] > 10}] \
        [expr {[dict get $tdc::costs high seconds] >= 0}] [dict get $tdc::costs spawned runs]
} -cleanup $chain_cleanup -result {2 1 1 1}

test tdc-chains-deck-fails "a failed deck fails its chain and the run" -setup $chain_setup -body {
    tdc::run_chains [list bad 0 [list tdc::run_deck bad_1 [rc_deck "Xmissing a b nothing\n"]]]
} -cleanup $chain_cleanup -returnCodes error -match glob -result "*bad*"

test tdc-chains-script-fails "an error in a chain stops the run" -setup $chain_setup -body {
    proc chain_broken {} { tdc::run_deck broken_1 [rc_deck]; error "broken after its deck" }
    tdc::run_chains {broken 0 chain_broken low 0 chain_low}
} -cleanup $chain_cleanup -returnCodes error -result "broken: broken after its deck"

test tdc-chains-outside "outside a chain a deck runs in the run folder" -setup $chain_setup -body {
    set folder [tdc::run_deck alone_1 [rc_deck]]
    list [expr {$folder eq $::env(SIGNOFF_DIR)}] [file exists [file join $folder rc.txt]] [dict get $tdc::costs alone runs]
} -cleanup $chain_cleanup -result {1 1 1}

# RUN COST

test tdc-rusage-added "a cost report goes into the control section once" -body {
    set deck [tdc::with_rusage [rc_deck]]
    list [regexp -all {rusage everything} $deck] [regexp -all {rusage everything} [tdc::with_rusage $deck]] \
        [string match "*rusage everything\n.endc\n.end\n" $deck]
} -result {1 1 1}

test tdc-rusage-no-control "a deck with no control section fails" -body {
    tdc::with_rusage "rc\nR1 a 0 1k\n.end\n"
} -returnCodes error -match glob -result "*no control section*"

test tdc-cost-part "retries and numbers join their part" -body {
    lmap name {forced_again forced_4 loop_seed_3_long dll_fast line_x_16 judged} { tdc::cost_part $name }
} -result {forced forced loop_seed dll_fast line_x judged}

test tdc-cost-log "a log without time points fails" -body {
    set path [makeFile "no report\n" tdc_cost.log]
    tdc::record_cost bare_1 $path
} -cleanup { removeFile tdc_cost.log } -returnCodes error -match glob -result "no time points*"

test tdc-devices-nested "transistors are counted through nested subcircuits" -setup {
    set ::saved_header [array get ::env SIGNOFF_HEADER]
    set ::env(SIGNOFF_HEADER) [makeFile "* header\n" tdc_header.spice]
} -body {
    set path [makeFile ".subckt inv a y vdd vss\nN1 y a vdd vdd pmos_lvt nfin=2\nN2 y a vss vss nmos_lvt\n+ nfin=2\n.ends\n.subckt pair a y vdd vss\nX1 a m vdd vss inv\nX2 m y vdd vss inv\n.ends\n" tdc_cells.spice]
    tdc::device_count "deck\n.include $path\nXp in out vdd 0 pair\nXi in x vdd 0 inv m=1\nNtop x in 0 0 nmos_lvt nfin=1\nR1 x 0 1k\n.control\nmeas tran rise when v(x)=0.35\n.endc\n.end\n"
} -cleanup {
    removeFile tdc_cells.spice
    removeFile tdc_header.spice
    unset ::env(SIGNOFF_HEADER)
    array set ::env $::saved_header
} -result 7

test tdc-devices-missing "an instance of an unknown subcircuit fails" -body {
    tdc::device_count "deck\nXp in out vdd 0 nothing\n.end\n"
} -returnCodes error -match glob -result "no subcircuit nothing*"

# REFERENCE DROPOUT
# tdc_dropout.txt: vctrl falls from 0.400 V at 0 to 0.399 V at 0.5 us and
# 0.398 V at 1 us.

test tdc-dropout-read "drift at a time and at the run's end" -setup {
    set ::env(SIGNOFF_VDD) 0.7
} -body {
    lassign [tdc::read_dropout [file join $cases tdc_dropout.txt] 0.4 0.25e-6] drift last
    list [near $drift -0.5e-3 1e-9] [near $last -2e-3 1e-9]
} -result {1 1}

test tdc-dropout-start "a run that starts away from the lock point fails" -body {
    tdc::read_dropout [file join $cases tdc_dropout.txt] 0.41 1e-6
} -returnCodes error -match glob -result "*starts at 0.4* V, not at 0.41 V"

test tdc-dropout-short "a run shorter than the dropout fails" -body {
    tdc::read_dropout [file join $cases tdc_dropout.txt] 0.4 2e-6
} -returnCodes error -match glob -result "*before 2e-6 s"

test tdc-dropout-missing "a missing run fails" -body {
    tdc::read_dropout [file join $cases no_dropout.txt] 0.4 1e-6
} -returnCodes error -match glob -result "missing waveform file*"

test tdc-dropout-deck "the reference is held low and vctrl starts at the lock point" -setup {
    set ::env(SIGNOFF_VDD) 0.7
} -body {
    set deck [tdc::dropout_deck "* preamble\n" 16 0.4014 1e-6]
    list [regexp {rshunt=1e14} $deck] [regexp {pulse|pwl} $deck] [regexp {\.ic [^\n]*v\(vctrl\)=0.4014} $deck] \
        [regexp {\nVdll_en dll_en_source 0 \{vdd\}} $deck] [regexp {\n\.tran 1n 1e-6 } $deck]
} -result {1 0 1 1 1}

test tdc-dropout-length "a dropout of no length fails" -body {
    tdc::dropout_deck "* preamble\n" 16 0.4 0
} -returnCodes error -match glob -result "length must be positive*"

# Code 42 is X10 against Y6. 9 tau2 falls by 0.72 ps a mV, so a drift of
# -10 mV lengthens tau2 by 0.8 ps and lowers the threshold by 4.8 ps, 1.745
# steps of 2.75 ps.
test tdc-threshold-shift "code 42 moves by six times the change of tau2" -body {
    near [tdc::threshold_shift -10e-3 -0.72e-9 2.75e-12 42] -1.7455 1e-4
} -result 1

test tdc-threshold-shift-sign "a rising control raises the threshold" -body {
    expr {[tdc::threshold_shift 10e-3 -0.72e-9 2.75e-12 42] > 0}
} -result 1

test tdc-threshold-shift-rows "the shift follows each code's line Y tap" -body {
    list [tdc::threshold_shift -10e-3 -0.72e-9 2.75e-12 0] \
        [near [tdc::threshold_shift -10e-3 -0.72e-9 2.75e-12 83] [expr {-1.7455 / 3}] 1e-4]
} -result {0.0 1}

test tdc-threshold-shift-code "a code with no arbiter fails" -body {
    tdc::threshold_shift -10e-3 -0.72e-9 2.75e-12 84
} -returnCodes error -result "no arbiter for code 84"

test tdc-threshold-shift-step "a step of zero fails" -body {
    tdc::threshold_shift -10e-3 -0.72e-9 0 42
} -returnCodes error -match glob -result "step must be positive*"

cleanupTests
