package require tcltest 2.5
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib blocks.tcl]

proc blocks_file {name text} {
    return [makeFile [string trimright $text \n] $name]
}

proc full_text {} {
    set text ""
    set value 1.5
    foreach field $blocks::fields {
        append text "$field $value\n"
        set value [expr {$value + 1}]
    }
    return $text
}

# THRESHOLD LINE

test line-straight {thresholds on a line give its step and its lag at code 0} -body {
    set thresholds [lmap m [kadra::range 84] { expr {5e-12 + $m * 2.75e-12} }]
    lassign [blocks::threshold_line $thresholds] step offset worst
    list [format %.4f [expr {$step * 1e12}]] [format %.4f [expr {$offset * 1e12}]] [format %.4f $worst]
} -result {2.7500 5.0000 0.0000}

test line-bent {one threshold a step off shows as one step of worst distance} -body {
    set thresholds [lmap m [kadra::range 84] { expr {$m * 2.75e-12 + ($m == 40 ? 2.75e-12 : 0)} }]
    lassign [blocks::threshold_line $thresholds] step offset worst
    expr {$worst > 0.95 && $worst < 1.0 && abs($step - 2.75e-12) < 0.01e-12}
} -result 1

test line-falling {thresholds that fall with the code fail} -body {
    blocks::threshold_line [lmap m [kadra::range 84] { expr {-$m * 1e-12} }]
} -returnCodes error -match glob -result {thresholds do not rise*}

# TDC INPUTS

proc pwl_value {points t} {
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t >= $t0 && $t <= $t1} { return [expr {$v0 eq "vdd"}] }
    }
    return [expr {[lindex $points end] eq "vdd"}]
}

test inputs-div-driver {DIV comes from the retiming flop, its clock edge 20 ps before the nominal DIV edge} -body {
    set deck [blocks::loop_inputs [tdc::conversion_deck "* cells\n" 16 0.4 2.7e-9]]
    regexp {Vdiv_clock div_clock_source 0 pulse\(0 \{vdd\} (\S+) (\S+) \S+ \S+ (\S+)\)} $deck -> first edge period
    set target [expr {$blocks::ref_delay + $tdc::div_lag - 20e-12}]
    set cycles [expr {($target - $first) / $period}]
    list [string first "Vdiv div_source" $deck] [regexp {\nXretime div_clock div_data \S+ div vdd 0 div_retime\n} $deck] \
        [expr {abs($cycles - round($cycles)) < 1e-6 && $first >= 0 && $first < $period}] [format %.2f [expr {$period * 1e12}]]
} -result {-1 1 1 156.25}

test inputs-div-data {the flop's data is high at the clock edge before the DIV edge and low at it} -body {
    set deck [blocks::loop_inputs [tdc::conversion_deck "* cells\n" 16 0.4 2.7e-9]]
    regexp {Vdiv_data div_data_source 0 pwl\(([^)]*)\)} $deck -> points
    set edge [expr {$blocks::ref_delay + $tdc::div_lag - 20e-12}]
    list [pwl_value $points [expr {$edge - $blocks::clock_period}]] [pwl_value $points $edge] \
        [pwl_value $points [expr {$edge + 0.4 * $tdc::ref_period}]] [pwl_value $points [expr {$edge + 0.6 * $tdc::ref_period}]]
} -result {1 0 0 1}

test inputs-ref-load {REF carries the mux's input inverter} -body {
    set deck [blocks::loop_inputs [tdc::conversion_deck "* cells\n" 16 0.4 2.7e-9]]
    list [regexp {\nNmux_ref_p \S+ ref vdd_load vdd_load pmos_lvt nfin=2\n} $deck] [regexp {\nNmux_ref_n \S+ ref 0 0 nmos_lvt nfin=2\n} $deck] \
        [regexp {\nVref ref_source 0 pulse} $deck]
} -result {1 1 1}

test inputs-no-source {a deck without the DIV source fails} -body {
    blocks::loop_inputs "tdc conversion\nVref ref_source 0 0\n.end\n"
} -returnCodes error -match glob -result {no DIV source*}

# READER

test read-full {every field read as a number} -body {
    set values [blocks::read [blocks_file full.txt [full_text]]]
    list [dict size $values] [dict get $values step_ps]
} -result [list [llength $blocks::fields] 1.5]

test read-missing {a missing field fails} -body {
    blocks::read [blocks_file missing.txt [join [lrange [split [full_text] \n] 1 end] \n]]
} -returnCodes error -match glob -result {*no step_ps}

test read-twice {a field given twice fails} -body {
    blocks::read [blocks_file twice.txt "[full_text]step_ps 2.0\n"]
} -returnCodes error -match glob -result {*step_ps given twice}

test read-garbled {a line that is not a field and a number fails} -body {
    blocks::read [blocks_file garbled.txt "[full_text]the worker stopped\n"]
} -returnCodes error -match glob -result {*unparsed line*}

test read-nan {a value that is not a finite number fails} -body {
    blocks::read [blocks_file nan.txt [string map {"step_ps 1.5" "step_ps nan"} [full_text]]]
} -returnCodes error -match glob -result {*step_ps is not a number*}

test read-absent {no file fails} -body {
    blocks::read [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {no block measurements*}

# WORKER

test finish-reads {a worker that ended well leaves its measurements to read} -body {
    set folder [makeDirectory worker]
    makeFile [string trimright [full_text] \n] blocks.txt $folder
    set values [blocks::finish [list [open "|[list [info nameofexecutable]] << {puts done}" r] $folder]]
    dict get $values divider_delay_ps
} -result [expr {1.5 + [lsearch $blocks::fields divider_delay_ps]}]

test finish-failed {a worker that failed fails the bench with its output} -body {
    set folder [makeDirectory failed]
    blocks::finish [list [open "|[list [info nameofexecutable]] << {puts {no conversion}; exit 1}" r] $folder]
} -returnCodes error -match glob -result {block measurements failed: no conversion*}

cleanupTests
