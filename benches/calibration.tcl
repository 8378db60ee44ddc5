set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib spicerun.tcl]
foreach library {measure params loop_model} {
    source [file join $root model $library.tcl]
}
source [file join $root benches lib linebench.tcl]

set corner [spicerun::setting corner]
set dir [spicerun::folder]
set preamble [spicerun::preamble tdc]
set trim_codes {0 8 16 24 31}
set step_target 2.75e-12
set stop 5e-6
if {![info exists ::env(TDC_WORKERS)]} { set tdc::workers 2 }

# LINE X STEPS
# The same line X decks as the model bench's, two at a time.
proc line_x_steps {codes} {
    global preamble
    set jobs {}
    foreach code $codes {
        set deck [measure::coarse [tdc::line_x_deck $preamble $code [expr {$tdc::ref_delay + 0.8e-9}]]]
        lappend jobs line_x_$code $deck
    }
    set steps {}
    foreach code $codes folder [linebench::run $jobs] {
        dict set steps $code [expr {[measure::line_x_step $folder] * 1e12}]
    }
    return $steps
}

set trims [line_x_steps $trim_codes]
set target_trim [measure::target_trim $trims [expr {$step_target * 1e12}]]
if {$target_trim ni $trim_codes} {
    dict set trims $target_trim [dict get [line_x_steps $target_trim] $target_trim]
}
dict for {code step} $trims {
    spicerun::figure step_trim${code}_ps [format %.4f $step]
}
spicerun::figure target_trim $target_trim

# PARAMETER SET
# Only the trim steps are measured here. The DCO table, divider delay, TDC
# offset and DLL figures come from the logic bench's committed set for the
# corner, which the model_logic_params row holds to the model bench's own
# block measurements, because they only have to bring the loop to the
# calibration's code and none of them sets the code that it picks.
set committed [file join $root tests cases logic_params_$corner.txt]
set set [params::read $committed]
dict set set source "calibration bench, corner $corner: line X steps measured, every other line from [file tail $committed]"
dict set set trims $trims
params::write [file join $dir cal_params.txt] $set
set set [params::read [file join $dir cal_params.txt]]

# COLD START
# The RTL calibrates the TDC against the phase-domain model from its reset
# state at N = 16. A start that neither locks nor raises cal_fail within the
# run leaves the calibration unjudged.
set result [model::cold_start $set -modulus 16 -stop $stop -name cal]
puts "cal: $result"
set reached [dict get $result trim]
set failed [dict get $result cal_fail]
if {[dict get $result lock] eq "" && !$failed} {
    error "the start neither locked nor raised cal_fail within [expr {$stop * 1e6}] us, so the calibration did not end"
}
if {[dict get $result lock] ne ""} {
    spicerun::figure lock_us [format %.3f [expr {[dict get $result lock] * 1e6}]]
}

# STEP AT THE REACHED CODE
if {[dict exists $trims $reached]} {
    set step [dict get $trims $reached]
} else {
    set step [dict get [line_x_steps $reached] $reached]
}
set error [expr {100.0 * ($step - $step_target * 1e12) / ($step_target * 1e12)}]
spicerun::figure cal_trim $reached
spicerun::figure cal_fail $failed
spicerun::figure cal_step_ps [format %.4f $step]
spicerun::figure cal_step_signed_pct [format %.3f $error]
spicerun::figure cal_step_error_pct [format %.3f [expr {abs($error)}]]

# BENCH CPU
source [file join $root benches lib cost.tcl]
cost::report
