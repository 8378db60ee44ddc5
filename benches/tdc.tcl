set here [file dirname [file normalize [info script]]]
source [file join $here lib spicerun.tcl]
source [file join $here lib tdc.tcl]

set preamble [spicerun::preamble tdc]
set step_target $tdc::step_target
set loop_cycles 40                      ;# most cycles of a closed-loop run
set keep 4                              ;# cycles averaged for a final value
set band [expr {0.1 * $step_target}]    ;# settled falling-edge error
set margin 2                            ;# settled cycles beyond the 2 keep needed
set conversions 3

# LINE X TRIM
lassign [tdc::trim_search $preamble] trim tau1
spicerun::figure trim_code $trim
spicerun::figure tau1_ps [format %.3f [expr {$tau1 * 1e12}]]

# DLL CLOSED LOOP FROM EACH RAIL
# From the fast rail the DLL starts as its reset leaves it: dll_en low holds
# vctrl at the fast end, then goes high. From the slow rail vctrl starts at
# 0 V. Both runs use the DLL's own loop alone (tdc::dll_loop_deck), since the
# arbiters beyond it only load taps, which dummies of the same inputs stand in
# for, and the whole TDC would cost four times as much a cycle. Each run ends
# once the last 2 keep + margin falling-edge errors lie within band of the
# mean of the last keep, or after loop_cycles (tdc::settle_control). The two
# runs go side by side, since each takes several minutes.
set jobs {}
foreach rail {fast slow} {
    lappend jobs dll_$rail [tdc::dll_loop_deck $preamble $trim $rail $loop_cycles 0.2e-9 {} [list $band $keep $margin]]
}
foreach rail {fast slow} folder [tdc::run_parallel $jobs] {
    set loop($rail) [tdc::read_dll_loop [file join $folder dll_loop.txt]]
    set after($rail) [lindex [dict get $loop($rail) vctrl] end]
}
foreach rail {fast slow} label {"" _from_slow_rail} {
    set errors [dict get $loop($rail) errors]
    spicerun::figure dll_first_error${label}_ps [format %.3f [expr {[lindex $errors 0] * 1e12}]]
    spicerun::figure dll_last_error${label}_ps [format %.3f [expr {[lindex $errors end] * 1e12}]]
    spicerun::figure vctrl_after_run${label}_v [format %.4f $after($rail)]
    spicerun::figure dll_run_cycles$label [llength $errors]
}

# DLL SETTLING
# A rail that has not settled within the run leaves its settling, rail-gap
# and lock-distance figures unprinted, so that their rows fail.
foreach rail {fast slow} label {"" _from_slow_rail} {
    set times [dict get $loop($rail) times]
    if {[catch {tdc::settle [dict get $loop($rail) errors] $band $keep} settled]} {
        puts stderr "DLL from the $rail rail, [llength [dict get $loop($rail) errors]] cycles: $settled"
        continue
    }
    lassign $settled index final_error($rail)
    spicerun::figure dll_settle${label}_ns [format %.2f [expr {([lindex $times $index] - [dict get $loop($rail) enable]) * 1e9}]]
    spicerun::figure dll_settle${label}_cycles [expr {$index + 1}]
    set last [lrange [dict get $loop($rail) vctrl] end-[expr {$keep - 1}] end]
    set closed($rail) [expr {[tcl::mathop::+ {*}$last] / double($keep)}]
}

# FORCED LOCK POINTS
# The search on the closed-loop deck starts where the closed loop settled
# from the fast rail. The search on the whole TDC then starts at its result,
# and the conversions below run at the whole TDC's lock point.
set start [expr {[info exists closed(fast)] ? $closed(fast) : $after(fast)}]
set search [tdc::dll_loop_lock $preamble $trim $start [expr {$start - 0.002}] forced_loop]
set loop_lock [dict get $search vctrl]
set forced [tdc::forced_lock $preamble $trim $loop_lock [expr {$loop_lock - 0.005}]]
set vctrl [dict get $forced vctrl]
spicerun::figure vctrl_lock_v [format %.4f $vctrl]
spicerun::figure vctrl_loop_deck_lock_v [format %.4f $loop_lock]
if {[info exists closed(slow)]} {
    spicerun::figure vctrl_loop_deck_lock_from_slow_rail_v [format %.4f $closed(slow)]
}
spicerun::figure dll_lock_error_ps [format %.4f [expr {[dict get $search error] * 1e12}]]
spicerun::figure dll_evaluations [llength [dict get $forced evaluations]]
spicerun::figure dll_loop_deck_evaluations [llength [dict get $search evaluations]]
spicerun::figure line_y_sensitivity_ps_per_mv [format %.4f [expr {[dict get $forced sensitivity] * 1e9}]]

# PUMP RIPPLE
# The control's swing over the last cycle from the fast rail, and the change
# of tau2 that its excursion before the comparison gives the rising edges.
lassign [dict get $loop(fast) ripple] swing excursion
spicerun::figure dll_ripple_mv [format %.3f [expr {$swing * 1e3}]]
spicerun::figure dll_ripple_tau2_ps [format %.4f [expr {abs($excursion * [dict get $search sensitivity]) / 9.0 * 1e12}]]

# CONVERSIONS IN A ROW AND ARBITER OFFSETS
# Three conversions at the forced lock point, then the offset searches. The
# conversions take about 8 minutes at tt and the offset searches about one,
# so a second worker running them side by side would save only that minute.
set judged [lindex [tdc::run_parallel [list judged [tdc::conversions_deck $preamble $trim $vctrl $conversions]] 1] 0]
set offsets [tdc::arbiter_offsets $preamble $trim $vctrl]
lassign [tdc::read_conversions [file join $judged conversion.txt] $conversions] results edges
set lock [lindex $results end]
spicerun::figure arbiter_offset_ps [format %.3f [expr {[lindex $offsets 1] * 1e12}]]
spicerun::figure arbiter0_offset_ps [format %.3f [expr {[lindex $offsets 0] * 1e12}]]

# RESET WINDOW
# Each conversion's reset ends at the later of rstb and setb high again and
# the last taps of both lines low, and must end before the next REF edge.
set ends [lmap result $results {dict get $result reset_end}]
lassign [tdc::reset_margin $ends $edges] margin margin_conversion
spicerun::figure reset_margin_ns [format %.3f [expr {$margin * 1e9}]]
spicerun::figure reset_margin_conversion $margin_conversion

# THRESHOLDS OF THE LAST CONVERSION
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
set ratio_error [tdc::ratio_error $rise_x $rise_y]
spicerun::figure ratio_error_ps [format %.4f [expr {abs($ratio_error) * 1e12}]]
spicerun::figure ratio_error_signed_ps [format %.4f [expr {$ratio_error * 1e12}]]

# DLL LOCK POINTS
# The closed loop's settled falling-edge errors from both rails are compared
# with each other, and its settled control from each rail with the forced
# search on the same deck, the worse rail printed. The deck's forced lock
# point is compared with the whole TDC's.
if {[info exists final_error(fast)] && [info exists final_error(slow)]} {
    spicerun::figure dll_rail_gap_lsb [format %.4f [expr {abs($final_error(fast) - $final_error(slow)) / $step}]]
}
if {[info exists closed(fast)] && [info exists closed(slow)]} {
    set distances [lmap rail {fast slow} {
        tdc::lock_distance $closed($rail) $loop_lock [dict get $search sensitivity] $step
    }]
    spicerun::figure dll_lock_distance_lsb [format %.4f [tcl::mathfunc::max {*}$distances]]
}
spicerun::figure dll_deck_offset_lsb [format %.4f [tdc::lock_distance $loop_lock $vctrl [dict get $forced sensitivity] $step]]

# CODE OF THE LAST CONVERSION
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
