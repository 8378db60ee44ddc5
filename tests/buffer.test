package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib spicerun.tcl]
source [file join $root benches lib buffer.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc picoseconds {delays} {
    lmap pair $delays { lmap value $pair { format %.3f [expr {$value * 1e12}] } }
}

# STATISTICS

test buffer-deviation-sample "standard deviation over n - 1" -body {
    near [buffer::deviation {2 4 4 4 5 5 7 9}] [expr {sqrt(32.0 / 7.0)}] 1e-12
} -result 1

test buffer-deviation-constant "equal values have no spread" -body {
    buffer::deviation {25e-12 25e-12 25e-12}
} -result 0.0

test buffer-deviation-one "one value has no spread to give" -body {
    buffer::deviation {25e-12}
} -returnCodes error -match glob -result "need at least 2 values*"

test buffer-deviation-empty "no values fail" -body {
    buffer::deviation {}
} -returnCodes error -result "no values"

test buffer-deviation-garbled "a word among the values fails" -body {
    buffer::deviation {25e-12 abc 26e-12}
} -returnCodes error -result "not a finite number: abc"

test buffer-deviation-nan "nan fails" -body {
    buffer::deviation {25e-12 nan}
} -returnCodes error -result "not a finite number: nan"

test buffer-share "spread in % of the reference, not of the mean" -body {
    near [buffer::share {24e-12 28e-12} 20e-12] [expr {100.0 * sqrt(8.0) / 20.0}] 1e-9
} -result 1

test buffer-share-reference "a reference that is no delay fails" -body {
    list [catch {buffer::share {24e-12 26e-12} 0} a] $a [catch {buffer::share {24e-12 26e-12} {}} b] $b
} -result {1 {reference delay must be positive, not 0} 1 {not a finite number: }}

test buffer-differences "rise less fall, seed by seed" -body {
    buffer::differences {24 26 25} {25 25 28}
} -result {-1 1 -3}

test buffer-differences-length "unequal lists fail" -body {
    buffer::differences {24 26 25} {25 25}
} -returnCodes error -result "3 rising and 2 falling delays"

# Rises spread by 1 on 25, falls by sqrt(3) on 20, and their differences
# (-1 1 -3) by 2 on the mean tau of 22.5.
test buffer-spreads "each edge on its own tau, the difference on their mean" -body {
    set spreads [buffer::spreads {24 26 25} {25 25 28} 25 20]
    list [near [dict get $spreads rise] 4.0 1e-9] \
        [near [dict get $spreads fall] [expr {100.0 * sqrt(3.0) / 20.0}] 1e-9] \
        [near [dict get $spreads difference] [expr {200.0 / 22.5}] 1e-9] \
        [near [dict get $spreads worst] [dict get $spreads fall] 0] [dict get $spreads edge]
} -result {1 1 1 1 fall}

test buffer-spreads-swapped "the edges swapped give the other worst" -body {
    set spreads [buffer::spreads {25 25 28} {24 26 25} 20 25]
    list [near [dict get $spreads worst] [expr {100.0 * sqrt(3.0) / 20.0}] 1e-9] [dict get $spreads edge] \
        [near [dict get $spreads fall] 4.0 1e-9]
} -result {1 rise 1}

test buffer-spreads-missing "a missing falling delay fails" -body {
    buffer::spreads {24 26 25} {25 25} 25 25
} -returnCodes error -result "3 rising and 2 falling delays"

# DELAYS FROM A WAVEFORM FILE
# The cases are written by tests/cases/buffer_waves.tcl. Two copies: inputs cross half the supply at 20 and 110 ps, the first
# output at 50 and 145 ps, the second at 55 and 138 ps.

test buffer-read "delays of each copy, rising then falling" -setup {
    set env(SIGNOFF_VDD) 0.7
} -body {
    picoseconds [buffer::read [file join $cases buffer_delays.txt] 2]
} -result {{30.000 35.000} {35.000 28.000}}

test buffer-read-count "a file of another copy count fails" -setup {
    set env(SIGNOFF_VDD) 0.7
} -body {
    buffer::read [file join $cases buffer_delays.txt] 3
} -returnCodes error -match glob -result "*holds 2 copies, not 3"

test buffer-read-garbled "a garbled value fails" -setup {
    set env(SIGNOFF_VDD) 0.7
} -body {
    buffer::read [file join $cases buffer_garbled.txt] 2
} -returnCodes error -match glob -result "not a finite number in *"

test buffer-read-unsettled "an output still moving when the input turns fails" -setup {
    set env(SIGNOFF_VDD) 0.7
} -body {
    buffer::read [file join $cases buffer_unsettled.txt] 1
} -returnCodes error -match glob -result "*has not settled before the next edge"

test buffer-read-absent "a missing file fails" -setup {
    set env(SIGNOFF_VDD) 0.7
} -body {
    buffer::read [file join $cases buffer_absent.txt] 1
} -returnCodes error -match glob -result "missing waveform file *"

# DECK

test buffer-firing "arbiters of taps 8 and 9 below the lock code" -body {
    list [buffer::firing 8] [buffer::firing 9]
} -result {{8 16 24 32 40} {17 25 33 41}}

proc deck_lines {seeds} {
    global cases env
    set env(SIGNOFF_HEADER) [file join $cases buffer_header.spice]
    set preamble ".include $env(SIGNOFF_HEADER)\n.include [file join $cases buffer_cells.spice]\n"
    return [split [buffer::deck $preamble 16 $seeds] \n]
}

test buffer-deck-tap "the buffer's tap carries the next buffer, four latches, six dummy inputs and its wire" -body {
    set lines [deck_lines 0]
    set loads {}
    foreach line $lines {
        set tokens [regexp -all -inline {\S+} $line]
        if {[string match {[xX]*} [lindex $tokens 0]] && [lindex $tokens 1] eq "tap9_1"} { lappend loads [lindex $tokens end] }
    }
    list [lsort $loads] [llength [lsearch -all $lines "Cwire_tap9_1 tap9_1 0 {cwire}"]]
} -result {{tdc_buf_x tdc_dummy2 tdc_dummy4 tdc_latch tdc_latch tdc_latch tdc_latch} 1}

test buffer-trim-lines "a copy's own bank lines at the code, the inverted ones opposite" -body {
    buffer::trim_lines 17 3
} -result "Vt4_3 t4_3 0 {vdd}\nVtb4_3 tb4_3 0 0\nVt3_3 t3_3 0 0\nVtb3_3 tb3_3 0 {vdd}\nVt2_3 t2_3 0 0\nVtb2_3 tb2_3 0 {vdd}\nVt1_3 t1_3 0 0\nVtb1_3 tb1_3 0 {vdd}\nVt0_3 t0_3 0 {vdd}\nVtb0_3 tb0_3 0 0\n"

test buffer-trim-lines-code "a code outside 0 to 31 fails" -body {
    buffer::trim_lines 32 1
} -returnCodes error -result "trim code must be 0 to 31, not 32"

test buffer-deck-banks "every buffer of a copy sits on that copy's own bank lines, with no shared driver" -body {
    set lines [deck_lines {0 0}]
    set banks {}
    foreach line $lines {
        if {[regexp {^x(drive|buffer|next)_([0-9]+) \S+ \S+ (\S+)} $line -> kind index first]} { lappend banks $index:$first }
    }
    list [lsort -unique $banks] [llength [lsearch -all -glob $lines Xtrim*]] [llength [lsearch -all -glob $lines {Vt[0-4]_*}]]
} -result {{1:t4_1 2:t4_2} 0 10}

# A seeded copy of the stand-in cells has 26 devices: three buffers of four,
# four latches of two and six fill dummies of one.
test buffer-deck-draws "the nominal copy has no draws, a seeded copy its own by TDC path" -body {
    set text [join [deck_lines {0 7}] \n]
    regexp {\nxbuffer_2 [^\n]* (\S+)\n} $text -> copy
    regexp "\\.subckt $copy \[^\\n\]*\\n(\[^\\n\]*)" $text -> first
    regexp {delvtrand=(\S+)} $first -> drawn
    list [regexp {\nxbuffer_1 [^\n]* tdc_buf_x\n} $text] [string match m*_tdc_buf_x $copy] \
        [near $drawn [mismatch::draw 7 xtdc.xline_x9.n1] 1e-8] [regexp -all {delvtrand} $text]
} -result {1 1 1 26}

test buffer-deck-seeds-apart "two seeds in one deck draw apart" -body {
    set text [join [deck_lines {3 4}] \n]
    set draws [regexp -all -inline {delvtrand=\S+} $text]
    list [llength $draws] [llength [lsort -unique $draws]]
} -result {52 52}

cleanupTests
