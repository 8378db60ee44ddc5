set here [file dirname [file normalize [info script]]]
source [file join $here lib spicerun.tcl]
source [file join $here lib tdc.tcl]

set preamble [spicerun::preamble tdc]
set vdd [spicerun::setting vdd]
set rail_evaluations 9

# LINE X TRIM
lassign [tdc::trim_search $preamble] trim tau1
spicerun::figure trim_code $trim
spicerun::figure tau1_ps [format %.3f [expr {$tau1 * 1e12}]]

# DLL LOCK FROM EACH RAIL
# The DLL resets to the fast end, so the search from that rail gives the lock
# point. The search from the slow rail must reach the same one.
set fast [tdc::dll_lock_search $preamble $trim $vdd [expr {$vdd - 0.2}] $rail_evaluations fast]
set slow [tdc::dll_lock_search $preamble $trim 0.0 0.3 $rail_evaluations slow]
set lock [dict get $fast last]
set vctrl [dict get $fast vctrl]
spicerun::figure vctrl_lock_v [format %.4f $vctrl]
spicerun::figure dll_evaluations [expr {[llength [dict get $fast evaluations]] + [llength [dict get $slow evaluations]]}]

# ARBITER OFFSETS
set offsets [tdc::arbiter_offsets $preamble $trim $vctrl]
spicerun::figure arbiter_offset_ps [format %.3f [expr {[lindex $offsets 1] * 1e12}]]
spicerun::figure arbiter0_offset_ps [format %.3f [expr {[lindex $offsets 0] * 1e12}]]

# THRESHOLDS
set rise_x [dict get $lock rise_x]
set rise_y [dict get $lock rise_y]
set thresholds [tdc::thresholds $rise_x $rise_y $offsets]
set linearity [tdc::linearity $thresholds]
set step [dict get $linearity step]
spicerun::figure step_ps [format %.4f [expr {$step * 1e12}]]
spicerun::figure range_ps [format %.2f [expr {[dict get $linearity range] * 1e12}]]
spicerun::figure inl_nominal_lsb [format %.4f [expr {abs([dict get $linearity inl])}]]
spicerun::figure inl_worst_code [dict get $linearity inl_code]
spicerun::figure power_tdc_uw [format %.1f [expr {[dict get $lock power] * 1e6}]]
spicerun::figure power_bias_uw [format %.2f [expr {[dict get $lock bias_power] * 1e6}]]
spicerun::figure ratio_error_ps [format %.4f [expr {[tdc::ratio_error $rise_x $rise_y] * 1e12}]]

# The gap compares 9 tau2 at the two lock points, in steps.
set slow_last [dict get $slow last]
set line_y_fast [expr {[lindex $rise_y 9] - [lindex $rise_y 0]}]
set line_y_slow [expr {[lindex [dict get $slow_last rise_y] 9] - [lindex [dict get $slow_last rise_y] 0]}]
spicerun::figure dll_rail_gap_lsb [format %.4f [expr {abs($line_y_fast - $line_y_slow) / $step}]]
spicerun::figure vctrl_from_slow_rail_v [format %.4f [dict get $slow vctrl]]

# CODE OF THE LOCK-POINT CONVERSION
# The ones count at the measured DIV lag checks the thresholds against the
# arbiters' own decisions.
set ones 0
foreach bit [dict get $lock code] { incr ones $bit }
set expected 0
foreach threshold $thresholds {
    if {[dict get $lock lag] > $threshold} { incr expected }
}
spicerun::figure code_ones $ones
spicerun::figure code_expected $expected
if {abs($ones - $expected) > 1} { error "the arbiters read $ones ones where the thresholds give $expected" }
