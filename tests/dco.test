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

cleanupTests
