package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set env(SIGNOFF_VDD) 0.7
source [file join $root benches lib spicerun.tcl]
source [file join $root benches lib linebench.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] kadra_linebench_[pid]]
file mkdir $scratch

proc write {name text} {
    set path [file join $::scratch $name]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc picoseconds {values} {
    lmap value $values { format %.3f [expr {$value * 1e12}] }
}

# A TDC subcircuit with the assembly's instance names and nets, enough for
# lines::deck to cut either line from it.
proc assembly {} {
    set text ".subckt tdc ref div dll_en trim4 trim3 trim2 trim1 trim0 vctrl vdd vss vbiasn\n"
    append text "Xreset ref rstb setb vdd vss tdc_rstgen\n"
    append text "Xlatch_a ref setb rstb start_x vdd vss tdc_inlatch\n"
    append text "Xlatch_b div setb rstb start_y vdd vss tdc_inlatch\n"
    append text "Xdrive_x start_x x0 vdd vss tdc_buf_x\nXdrive_y start_y y0 vdd vss tdc_buf_x\n"
    for {set i 1} {$i <= 16} {incr i} { append text "Xline_x$i x[expr {$i - 1}] x$i vdd vss tdc_buf_x\n" }
    for {set j 1} {$j <= 9} {incr j} { append text "Xline_y$j y[expr {$j - 1}] y$j vdd vss tdc_buf_y\n" }
    foreach pair [tdc::arbiters] {
        lassign $pair m i j
        append text "Xarbiter$m x$i y$j q$m vdd vss tdc_latch\n"
    }
    append text "Xfollower vctrl vbiasn vce vdd vss dll_follower\n"
    append text "Xtrim trim4 trim3 trim2 trim1 trim0 vdd vss tdc_trimdrv\n"
    append text "Cw1 rstb vss {cwire}\nCw2 x3 vss {cwire}\n.ends\n"
    return $text
}

proc preamble {} {
    set ::env(SIGNOFF_HEADER) [write header.spice "* models\n"]
    return ".include $::env(SIGNOFF_HEADER)\n.include [write tdc.spice [assembly]]\n"
}

# STAGES

test linebench-stages "stage delays between consecutive taps" -body {
    picoseconds [linebench::stages {10e-12 35e-12 59e-12 85e-12}]
} -result {25.000 24.000 26.000}

test linebench-stages-short "one tap has no stage" -body {
    linebench::stages {10e-12}
} -returnCodes error -result "need at least 2 tap times, got 1"

test linebench-stages-garbled "a tap time that is no number fails" -body {
    linebench::stages {10e-12 abc}
} -returnCodes error -result "not a time: abc"

test linebench-mean "the mean stage delay is the line's tau" -body {
    format %.3f [expr {[linebench::mean {25e-12 24e-12 26e-12 27e-12}] * 1e12}]
} -result 25.500

test linebench-mean-empty "no stages have no mean" -body {
    linebench::mean {}
} -returnCodes error -result "no stages"

test linebench-deviation "the stage farthest from the mean, on either side" -body {
    lassign [linebench::deviation {25e-12 25e-12 23.8e-12 25.2e-12}] deviation stage
    list [format %.3f [expr {$deviation * 1e12}]] $stage
} -result {0.950 3}

test linebench-deviation-even "equal stages deviate by nothing" -body {
    lindex [linebench::deviation {22e-12 22e-12 22e-12}] 0
} -result 0.0

# DLL REACH

test linebench-reach-inside "the nearer end sets the margin" -body {
    # 8/9 of 24.75 ps is 22 ps: 0.44 ps inside the fast end, 0.66 ps inside the slow one
    format %.3f [linebench::reach 24.75e-12 22.66e-12 21.56e-12]
} -result 2.000

test linebench-reach-outside "a target beyond the fast end gives a negative margin" -body {
    format %.3f [linebench::reach 24.75e-12 23.1e-12 22.22e-12]
} -result -1.000

test linebench-reach-reversed "a range whose ends are the wrong way round has no inside" -body {
    expr {[linebench::reach 24.75e-12 21.56e-12 22.66e-12] < 0}
} -result 1

test linebench-reach-delay "a delay that is not positive fails" -body {
    list [catch {linebench::reach 0 22e-12 21e-12} a] $a [catch {linebench::reach 24.75e-12 22e-12 {}} b] $b
} -result {1 {not a delay: 0} 1 {not a delay: }}

# DECKS

test linebench-rise-deck "the rising deck is the line deck" -body {
    set preamble [preamble]
    set rise [linebench::rise_deck $preamble x 16 0]
    set plain [lines::deck $preamble x 16 0 42 $linebench::length]
    list [string equal $rise $plain] [regexp -line {^Xreset ref rstb setb vdd 0 tdc_rstgen$} $rise]
} -result {1 1}

test linebench-fall-deck "the falling deck starts set and resets from a source" -body {
    set deck [linebench::fall_deck [preamble] x 16 0]
    list [regexp -nocase -line {^xreset} $deck] \
        [regexp -line {^Vref ref_source 0 0$} $deck] \
        [regexp -line {^Vsetb setb 0 0.7$} $deck] \
        [regexp -line {^Vrstb rstb_source 0 pwl\(0 0.7 3e-11 0.7 5e-11 0\)$} $deck] \
        [regexp -line {^Rrstb rstb_source rstb 2k$} $deck] \
        [regexp -line {^\.ic v\(xlatch_a\.qa\)=0\.7 v\(xlatch_a\.qb\)=0 v\(xlatch_a\.qab\)=0 v\(start_x\)=0\.7$} $deck] \
        [regexp {\.control\nstop when v\(x16\) < 0\.07\nrun\nwrdata fall_x\.txt v\(x0\) v\(x1\) [^\n]* v\(x16\)\n\.endc} $deck] \
        [regexp {gminsteps=0} $deck] [regexp {stop when v\(x16\) >} $deck]
} -result {0 1 1 1 1 1 1 1 0}

test linebench-fall-deck-y "line Y's deck holds both clocks low and its own latch set" -body {
    set deck [linebench::fall_deck [preamble] y 16 0.7]
    list [regexp -line {^Vref ref_source 0 0$} $deck] [regexp -line {^Vdiv div_source 0 0$} $deck] \
        [regexp {\.ic v\(xlatch_b\.qa\)=0\.7} $deck] [regexp {stop when v\(y9\) < 0\.07} $deck] \
        [regexp -line {^Vforce vctrl 0 0.7$} $deck]
} -result {1 1 1 1 1}

test linebench-fall-deck-changed "a line deck without the reset generator fails" -body {
    set text [string map {"Xreset ref rstb setb vdd vss tdc_rstgen\n" ""} [assembly]]
    set ::env(SIGNOFF_HEADER) [write header.spice "* models\n"]
    linebench::fall_deck ".include $::env(SIGNOFF_HEADER)\n.include [write tdc_noreset.spice $text]\n" x 16 0
} -returnCodes error -match glob -result "the line x deck is not the one the falling deck expects: reset 0 *"

# READING

test linebench-read-falls "every tap's falling mid crossing" -body {
    # Tap k falls linearly from 0.7 V to 0 over 10 ps from 100 + 20 k ps.
    set lines {}
    for {set step 0} {$step <= 600} {incr step} {
        set time [expr {$step * 1e-12}]
        set row {}
        for {set k 0} {$k <= 16} {incr k} {
            set start [expr {100e-12 + 20e-12 * $k}]
            set value [expr {$time <= $start ? 0.7 : max(0.0, 0.7 - 0.07 * ($time - $start) / 1e-12)}]
            lappend row [format %.6e $time] [format %.6e $value]
        }
        lappend lines [join $row " "]
    }
    set falls [linebench::read_falls [write fall_x.txt [join $lines \n]\n] x]
    list [llength $falls] [picoseconds [lrange $falls 0 1]] [picoseconds [lindex $falls end]]
} -result {17 {105.000 125.000} 425.000}

test linebench-read-falls-count "a run with the wrong number of taps fails" -body {
    linebench::read_falls [write fall_short.txt "0 0.7 0 0.7\n1e-12 0.7 1e-12 0.7\n"] x
} -returnCodes error -match glob -result "*has 2 taps of line x"

file delete -force $scratch
cleanupTests
