package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build logic tests]
file mkdir $scratch
source [file join $root benches logic params.tcl]

# SYNTHETIC SETS
# Band b runs at 3 + 0.06 b GHz at fine 0 and 3 % lower at fine 511; the
# trim step falls by 0.1 ps every eighth code from 3.0 ps.
proc write_set {name corner {skip {}} {extra {}}} {
    global scratch
    set path [file join $scratch $name]
    set out [open $path w]
    puts $out "# synthetic set for the reader tests"
    puts $out "corner $corner"
    for {set band 0} {$band < 128} {incr band} {
        if {"band $band" in $skip} { continue }
        set fast [expr {3.0 + 0.06 * $band}]
        puts $out [format "band %d %.5f %.5f" $band $fast [expr {$fast * 0.97}]]
    }
    foreach {code step} {0 3.0 8 2.9 16 2.8 24 2.7 31 2.5} {
        if {"trim $code" in $skip} { continue }
        puts $out "trim $code $step"
    }
    foreach {key value} {tdc_offset_ps 2.5 tdc_codes 84 divider_delay_ps 40 dll_settle_ns 150 dll_dropout_ps_per_us 0.2} {
        if {$key in $skip} { continue }
        puts $out "$key $value"
    }
    foreach line $extra { puts $out $line }
    close $out
    return $path
}

test logic-params-known {bands, interpolated trims and scalars read back} -body {
    set set [logicparams::read [write_set good.txt ss] ss]
    list [dict get $set corner] [lindex [dict get $set band] 127] \
        [format %.3f [lindex [dict get $set trim] 4]] [format %.4f [lindex [dict get $set trim] 28]] \
        [dict get $set tdc_offset_ps] [dict get $set divider_delay_ps] [dict get $set dll_settle_ns] \
        [llength [dict get $set trim]]
} -result {ss {10.62000 10.30140} 2.950 2.5857 2.5 40 150 32}

test logic-params-include {the second set lands after the first in every array} -body {
    set first [logicparams::read [write_set good.txt tt] tt]
    set second [logicparams::read [write_set good_ff.txt ff] ff]
    dict set second tdc_offset_ps 7.5
    set text [logicparams::include [list $first $second]]
    list [regexp {band_fast\[128\] = 3.00000;} $text] [regexp {band_slow\[255\] = 10.30140;} $text] \
        [regexp {tdc_offset\[1\] = 7.5;} $text] [regexp {trim_step\[32\] = 3.0;} $text] \
        [regexp {real band_fast \[256\];} $text]
} -result {1 1 1 1 1}

test logic-params-missing-file {a missing set fails} -body {
    logicparams::read [file join $scratch no_such_set.txt] tt
} -returnCodes error -match glob -result {missing parameter set*}

test logic-params-garbled {a garbled number fails} -body {
    logicparams::read [file join $root tests cases logic_params_garbled.txt] tt
} -returnCodes error -match glob -result {*'2.9l000' is not a number}

test logic-params-missing-band {a set without band 77 fails} -body {
    logicparams::read [write_set no_band.txt tt {{band 77}}] tt
} -returnCodes error -match glob -result {*127 band lines, expected 128}

test logic-params-missing-trim {a set without trim code 24 fails} -body {
    logicparams::read [write_set no_trim.txt tt {{trim 24}}] tt
} -returnCodes error -match glob -result {*no trim line for code 24}

test logic-params-missing-scalar {a set without dll_settle_ns fails} -body {
    logicparams::read [write_set no_settle.txt tt {dll_settle_ns}] tt
} -returnCodes error -match glob -result {*no dll_settle_ns line}

test logic-params-missing-dropout {a set without the dropout drift fails} -body {
    logicparams::read [write_set no_dropout.txt tt {dll_dropout_ps_per_us}] tt
} -returnCodes error -match glob -result {*no dll_dropout_ps_per_us line}

test logic-params-include-dropout {the dropout drift reaches the macro model} -body {
    set text [logicparams::include [list [logicparams::read [write_set good.txt tt] tt]]]
    list [regexp {real dll_dropout \[1\];} $text] [regexp {dll_dropout\[0\] = 0.2;} $text]
} -result {1 1}

test logic-params-swapped {fine 511 faster than fine 0 fails} -body {
    logicparams::read [write_set swapped.txt tt {{band 5}} {{band 5 3.0 3.1}}] tt
} -returnCodes error -match glob -result {*band 5 needs 0 < f at fine 511 < f at fine 0}

test logic-params-twice {a band given twice fails} -body {
    logicparams::read [write_set twice.txt tt {} {{band 5 3.3 3.2}}] tt
} -returnCodes error -match glob -result {*band 5 given twice}

test logic-params-corner {a set for another corner fails} -body {
    logicparams::read [write_set good.txt ss] ff
} -returnCodes error -match glob -result {*corner ss, expected ff}

test logic-params-codes {a TDC of 80 codes fails} -body {
    logicparams::read [write_set codes.txt tt {tdc_codes} {{tdc_codes 80}}] tt
} -returnCodes error -match glob -result {*tdc_codes 80, expected 84}

test logic-params-nan {a nan step fails} -body {
    logicparams::read [write_set nan.txt tt {{trim 16}} {{trim 16 nan}}] tt
} -returnCodes error -match glob -result {*'nan' is not a number}

test logic-params-unknown {an unknown line fails} -body {
    logicparams::read [write_set unknown.txt tt {} {{tdc_gain 3}}] tt
} -returnCodes error -match glob -result {*unknown line 'tdc_gain 3'}

test logic-params-header {a set that does not name its run fails} -body {
    set path [write_set header.txt tt]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set out [open $path w]
    puts -nonewline $out [join [lrange [split $text \n] 1 end] \n]
    close $out
    logicparams::read $path tt
} -returnCodes error -match glob -result {*first line must name the run*}

cleanupTests
