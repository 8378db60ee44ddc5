package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib spicerun.tcl]
source [file join $root benches lib dco.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# WAVEFORM
# dco_wave.txt is 0.7 V, 200 ps period, 30 % duty, rising edges of 10 ps starting
# at 50 ps, so each rising crossing of 0.35 V falls at 55 ps plus whole periods.

test dco-crossings-rising "rising crossings, not falling ones" -body {
    lassign [spicerun::read_table [file join $cases dco_wave.txt]] times out
    set crossings [dco::rising_crossings $times $out 0.35]
    list [llength $crossings] [near [lindex $crossings 0] 55e-12 1e-16] \
        [near [lindex $crossings 3] 655e-12 1e-16]
} -result {12 1 1}

test dco-frequency-known "5 GHz whatever the duty" -body {
    lassign [spicerun::read_table [file join $cases dco_wave.txt]] times out
    near [dco::frequency $times $out 0.35 0 2.5e-9] 5e9 1e3
} -result 1

test dco-frequency-window "window excludes edges outside it" -body {
    lassign [spicerun::read_table [file join $cases dco_wave.txt]] times out
    near [dco::frequency $times $out 0.35 500e-12 2.5e-9 8] 5e9 1e3
} -result 1

test dco-frequency-short "too few cycles is an error" -body {
    lassign [spicerun::read_table [file join $cases dco_wave.txt]] times out
    dco::frequency $times $out 0.35 1.5e-9 2.5e-9 8
} -returnCodes error -match glob -result "only 3 cycles*"

test dco-average-known "average of a constant supply current" -body {
    lassign [spicerun::read_table [file join $cases dco_wave.txt]] times out supply
    near [dco::average $times $supply 0 2.5e-9] -1e-4 1e-12
} -result 1

test dco-average-empty "window with no samples fails" -body {
    dco::average {0 1e-12 2e-12} {1 1 1} 5e-12 6e-12
} -returnCodes error -match glob -result "no samples*"

test dco-wave-garbled "garbled waveform file fails" -body {
    spicerun::read_table [file join $cases dco_garbled.txt]
} -returnCodes error -match glob -result "*3.5O0000e-01"

test dco-wave-missing "missing waveform file fails" -body {
    spicerun::read_table [file join $cases dco_absent.txt]
} -returnCodes error -match glob -result "missing waveform file*"

test dco-crossings-garbled "non-numeric sample fails" -body {
    dco::rising_crossings {0 1 2} {0 x 1} 0.5
} -returnCodes error -match glob -result "not a number*"

test dco-crossings-lengths "unequal columns fail" -body {
    dco::rising_crossings {0 1 2} {0 1} 0.5
} -returnCodes error -match glob -result "*differ in length"

# HIGH AND LOW PHASES
# dco_wave.txt crosses 0.35 V rising at 55 ps and falling at 115 ps in every
# 200 ps period, so it is high 60 ps and low 140 ps.

test dco-phases-known "high and low phases of a 30 % duty clock" -body {
    lassign [spicerun::read_table [file join $cases dco_wave.txt]] times out
    lassign [dco::phases $times $out 0.35 0 2.5e-9] high low duty
    list [near $high 60e-12 1e-16] [near $low 140e-12 1e-16] [near $duty 30 1e-9]
} -result {1 1 1}

# Pulses of 1 V between the rise and fall centres given, with 2 ps edges.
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

test dco-phases-short-high-first "a short high phase is found first or last" -body {
    set first [pulses {100e-12 130e-12 200e-12 250e-12 300e-12 350e-12 400e-12 450e-12 500e-12 550e-12}]
    set last [pulses {100e-12 150e-12 200e-12 250e-12 300e-12 350e-12 400e-12 450e-12 500e-12 530e-12}]
    list [near [lindex [dco::phases {*}$first 0.5 0 1e-9 3] 0] 30e-12 1e-16] \
        [near [lindex [dco::phases {*}$last 0.5 0 1e-9 3] 0] 30e-12 1e-16]
} -result {1 1}

test dco-phases-short-low-first "a short low phase is found first or last" -body {
    set first [pulses {100e-12 150e-12 170e-12 220e-12 270e-12 320e-12 370e-12 420e-12 470e-12 520e-12}]
    set last [pulses {100e-12 150e-12 200e-12 250e-12 300e-12 350e-12 400e-12 450e-12 470e-12 520e-12}]
    list [near [lindex [dco::phases {*}$first 0.5 0 1e-9 3] 1] 20e-12 1e-16] \
        [near [lindex [dco::phases {*}$last 0.5 0 1e-9 3] 1] 20e-12 1e-16]
} -result {1 1}

test dco-phases-window "phases cut by the window are left out" -body {
    lassign [pulses {100e-12 120e-12 200e-12 250e-12 300e-12 350e-12 400e-12 450e-12 500e-12 510e-12}] times values
    lassign [dco::phases $times $values 0.5 110e-12 505e-12 2] high low duty
    list [near $high 50e-12 1e-16] [near $low 50e-12 1e-16] [near $duty 50 1e-9]
} -result {1 1 1}

test dco-phases-inverted "an inverted clock swaps high and low" -body {
    lassign [spicerun::read_table [file join $cases dco_wave.txt]] times out
    set inverted [lmap value $out { expr {0.7 - $value} }]
    lassign [dco::phases $times $inverted 0.35 0 2.5e-9] high low duty
    list [near $high 140e-12 1e-16] [near $low 60e-12 1e-16] [near $duty 70 1e-9]
} -result {1 1 1}

test dco-phases-short "too few whole cycles is an error" -body {
    lassign [spicerun::read_table [file join $cases dco_wave.txt]] times out
    dco::phases $times $out 0.35 1.5e-9 2.5e-9 8
} -returnCodes error -match glob -result "only * whole cycles*"

test dco-phases-flat "a waveform that never crosses is an error" -body {
    dco::phases {0 1e-12 2e-12} {0 0 0} 0.35 0 2e-12 1
} -returnCodes error -match glob -result "only 0 whole cycles*"

test dco-phases-garbled "non-numeric sample fails" -body {
    dco::phases {0 1e-12 2e-12 3e-12} {0 1 oops 0} 0.5 0 3e-12 1
} -returnCodes error -match glob -result "not a number*"

# BAND TABLE
# Overlaps of 20 % then 10 %, and the same pair the other way round.

test dco-overlap-second "worst pair is the second" -body {
    lassign [dco::overlap {{6.0 5.9} {6.08 5.98} {6.17 6.07}}] percent band
    list [near $percent 10 1e-9] $band
} -result {1 1}

test dco-overlap-first "worst pair is the first" -body {
    lassign [dco::overlap {{6.0 5.9} {6.09 5.99} {6.17 6.07}}] percent band
    list [near $percent 10 1e-9] $band
} -result {1 0}

test dco-overlap-gap "a gap gives a negative overlap" -body {
    lassign [dco::overlap {{6.0 5.9} {6.2 6.1}}] percent band
    near $percent -100 1e-9
} -result 1

test dco-overlap-inverted "fine code sense inverted fails" -body {
    dco::overlap {{6.0 5.9} {6.0 6.1}}
} -returnCodes error -match glob -result "band 1: fine code 511*"

test dco-overlap-garbled "garbled row fails" -body {
    dco::overlap {{6.0 5.9} {6.1}}
} -returnCodes error -match glob -result "band 1: expected two*"

test dco-overlap-short "one band is not a table" -body {
    dco::overlap {{6.0 5.9}}
} -returnCodes error -match glob -result "*at least two bands"

test dco-nearest-both "nearest band in either order" -body {
    list [dco::nearest_band {{6.0 5.9} {6.5 6.4} {7.0 6.9}} 6.4] \
        [dco::nearest_band {{7.0 6.9} {6.5 6.4} {6.0 5.9}} 6.0]
} -result {1 2}

test dco-fine-span "span as a share of the centre" -body {
    near [dco::fine_span {{6.0 5.9} {6.5 6.3}} 1] [expr {100 * 0.2 / 6.4}] 1e-9
} -result 1

test dco-fine-span-range "band outside the table fails" -body {
    dco::fine_span {{6.0 5.9} {6.5 6.3}} 2
} -returnCodes error -result "no band 2 in table"

# BANDS AND WORST PHASES
# Two bands a range. In range 0 only band 0 reaches 6.4 (fine 341 of 511), in
# range 1 both do, at fine codes 128 and 204.

test dco-range-bands "nearest mid-scale band in each range" -body {
    dco::range_bands {{6.6 6.3} {6.9 6.6} {6.5 6.1} {6.5 6.25}} 6.4 2
} -result {{0 341} {3 204}}

test dco-range-bands-order "same choice with the range's bands swapped" -body {
    dco::range_bands {{6.6 6.3} {6.9 6.6} {6.5 6.25} {6.5 6.1}} 6.4 2
} -result {{0 341} {2 204}}

test dco-range-bands-skip "a range that misses the target is left out" -body {
    dco::range_bands {{6.0 5.8} {6.2 6.0} {6.5 6.1} {6.5 6.25}} 6.4 2
} -result {{3 204}}

test dco-range-bands-none "no band reaching the target fails" -body {
    dco::range_bands {{6.0 5.8} {6.2 6.0}} 6.4 2
} -returnCodes error -result "no band reaches 6.4"

test dco-worst-phases "shortest phases and the duty furthest from 50 in either order" -body {
    set a {76e-12 80e-12 48.7}
    set b {81e-12 75e-12 51.9}
    list [dco::worst_phases [list $a $b]] [dco::worst_phases [list $b $a]]
} -result {{7.6e-11 7.5e-11 51.9} {7.6e-11 7.5e-11 51.9}}

test dco-worst-phases-low-duty "a duty below 50 can be the worst" -body {
    set a {80e-12 76e-12 51.2}
    set b {74e-12 82e-12 47.4}
    list [lindex [dco::worst_phases [list $a $b]] 2] [lindex [dco::worst_phases [list $b $a]] 2]
} -result {47.4 47.4}

test dco-worst-phases-garbled "a result without its duty fails" -body {
    dco::worst_phases {{76e-12 80e-12 48.7} {81e-12 75e-12}}
} -returnCodes error -match glob -result "expected high, low and duty*"

test dco-worst-phases-empty "no results fail" -body {
    dco::worst_phases {}
} -returnCodes error -result "no phases to compare"

# STAND-IN
# At 5 GHz and 40 % duty with 15 ps edges, the pulse is 65 ps wide so that it
# stays above half supply for 80 ps.

test dco-stand-in-width "pulse width from the corner's duty" -setup {
    set saved $dco::duty
    set dco::duty {tt 40 ss 60}
} -body {
    list [dco::stand_in dco 5e9 tt] [dco::stand_in dco 5e9 ss 37e-12]
} -cleanup {
    set dco::duty $saved
} -result [list "Vstand_in dco_source 0 pulse(0 {vdd} 0 1.5e-11 1.5e-11 6.5e-11 2e-10)\nRstand_in dco_source dco 2k\n" \
    "Vstand_in dco_source 0 pulse(0 {vdd} 3.7e-11 1.5e-11 1.5e-11 1.05e-10 2e-10)\nRstand_in dco_source dco 2k\n"]

test dco-stand-in-corner "a corner without a duty fails" -body {
    dco::stand_in dco 6.4e9 nokit
} -returnCodes error -result "no DCO duty for corner nokit"

test dco-stand-in-frequency "a garbled frequency fails" -body {
    dco::stand_in dco 6.4GHz tt
} -returnCodes error -match glob -result "bad stand-in frequency*"

cleanupTests
