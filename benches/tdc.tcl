set here [file dirname [file normalize [info script]]]
source [file join $here lib spicerun.tcl]
source [file join $here lib tdc.tcl]
source [file join $here lib lines.tcl]

set preamble [spicerun::preamble tdc]
set step_target $tdc::step_target
set loop_cycles 40                      ;# most cycles of a closed-loop run
set keep 2                              ;# cycles averaged for a final value; the ripple is 0.001 ps of 9 tau2 at tt
set band [expr {0.1 * $step_target}]    ;# settled falling-edge error
set margin 1                            ;# settled cycles beyond the 2 keep needed
set conversions 3
set dropout_length 1e-6                 ;# reference stopped
set dropout_code 42

namespace eval bench {}

# LINE X TRIM
proc bench::trim {} {
    upvar #0 preamble preamble trim trim tau1 tau1 reach reach
    lassign [tdc::trim_search $preamble 1] trim tau1
    set jobs {}
    foreach code {1 30} { lappend jobs line_x_$code [tdc::line_x_run_deck $preamble $code] }
    set reach [lmap folder [tdc::await $jobs] { tdc::line_x_read $folder }]
}

tdc::run_chains {trim 0 bench::trim}
spicerun::figure trim_code $trim
spicerun::figure tau1_ps [format %.3f [expr {$tau1 * 1e12}]]

# TRIM REACH
# tau1 at codes 1 and 30, and the margin by which a line 0.8 times as fast
# (at code 1) or 1.3 times as slow (at code 30) still reaches the window of
# 2.67 to 2.83 ps a step.
lassign $reach slowest fastest
spicerun::figure tau1_code1_ps [format %.3f [expr {$slowest * 1e12}]]
spicerun::figure tau1_code30_ps [format %.3f [expr {$fastest * 1e12}]]
spicerun::figure trim_reach_fast_line_pct [format %.2f [expr {(0.8 * $slowest / (9 * 2.67e-12) - 1) * 100}]]
spicerun::figure trim_reach_slow_line_pct [format %.2f [expr {(1 - 1.3 * $fastest / (9 * 2.83e-12)) * 100}]]

# CHAINS
# Three chains share the workers. The DLL closes from the fast rail and then
# holds through the dropout. The lock chain finds the closed-loop deck's lock
# point from 0.40 V, steps the control about it for the edge share, and runs
# the conversions there beside the arbiter offset searches. The DLL closing
# from the slow rail fills a second worker where TDC_WORKERS gives one. The
# bench runs one worker by default, because in the sign-off run eight benches
# already share the eight cores and a second worker only slows the benches
# beside it.
#
# Both closed-loop runs use the DLL's own loop alone (tdc::dll_loop_deck),
# since the arbiters beyond it only load taps, which dummies of the same
# inputs stand in for, and the whole TDC would cost four times as much a
# cycle. From the fast rail the DLL starts as its reset leaves it: dll_en low
# holds vctrl at the fast end, then goes high. From the slow rail vctrl
# starts at 0 V. Each run ends once the last 2 keep + margin falling-edge
# errors lie within band of the mean of the last keep, or after loop_cycles
# (tdc::settle_control).

proc bench::closed_loop {rail} {
    upvar #0 preamble preamble trim trim loop_cycles cycles band band keep keep margin margin
    upvar #0 loop loop after after
    upvar #0 dropout_length dropout_length dropout dropout dropout_start dropout_start
    set deck [tdc::dll_loop_deck $preamble $trim $rail $cycles 0.2e-9 {} [list $band $keep $margin]]
    set folder [tdc::run_deck dll_$rail $deck]
    set loop($rail) [tdc::read_dll_loop [file join $folder dll_loop.txt]]
    set after($rail) [lindex [dict get $loop($rail) vctrl] end]
    if {$rail ne "fast"} { return }

    # An unsettled run leaves the dropout unrun and its row unprinted.
    if {![catch {settled_control fast} start]} {
        set dropout_start $start
        set dropout [dropout_run [tdc::dropout_deck $preamble $trim $start $dropout_length]]
    }
}

# The dropout deck's operating point with its 1e14 Ohm shunt failed at ff
# by both gmin and source stepping. The deck then runs from the state that
# the same deck with a 1e12 Ohm shunt reaches after 2 ps, written by
# wrnodev, with every other node held by .ic at that state. The 1e12
# shunt would drain about 0.4 pA from vctrl over the dropout, so it serves
# only the start.
proc bench::dropout_run {deck} {
    if {![catch {tdc::run_deck dropout $deck} folder]} { return $folder }
    set start $deck
    if {![regsub {rshunt=\S+} $start rshunt=1e12 start]} { error "the dropout deck has no rshunt option" }
    if {![regsub {\n\.tran [^\n]*\n\.control\n.*$} $start "\n.control\ntran 1p 2p\nwrnodev dropout_start.ic\n.endc\n.end\n" start]} {
        error "the dropout deck has no .tran line before its control section"
    }
    set folder [tdc::run_deck dropout_start $start]
    if {![regexp {\n\.ic ([^\n]*)\n\.tran } $deck -> own]} { error "the dropout deck has no .ic line before its .tran line" }
    set own_nodes [lmap {- node} [regexp -all -inline {v\(([^)]+)\)=} $own] { string tolower $node }]
    set held ""
    set count 0
    foreach line [split [spicerun::read_file [file join $folder dropout_start.ic]] \n] {
        if {[string match {\**} $line] || [string trim $line] eq ""} continue
        if {![regexp {^\.ic v\(([^)]+)\) = (\S+)$} $line -> node value] || ![string is double -strict $value]} {
            error "unexpected line in the dropout's start state: $line"
        }
        if {[string tolower $node] in $own_nodes} continue
        append held ".ic v($node)=$value\n"
        incr count
    }
    if {$count < 100} { error "the dropout's start state holds only $count nodes" }
    if {![regsub {\n(\.ic [^\n]*\n\.tran )} $deck "\n[string map {\\ \\\\ & \\&} $held]\\1" deck]} {
        error "the dropout deck has no .ic line before its .tran line"
    }
    return [tdc::run_deck dropout_held $deck]
}

# Mean control over the last keep cycles of a settled run.
proc bench::settled_control {rail} {
    upvar #0 loop loop band band keep keep
    tdc::settle [dict get $loop($rail) errors] $band $keep
    set last [lrange [dict get $loop($rail) vctrl] end-[expr {$keep - 1}] end]
    return [expr {[tcl::mathop::+ {*}$last] / double($keep)}]
}

proc bench::lock {} {
    upvar #0 preamble preamble trim trim conversions conversions
    upvar #0 seed seed vctrl vctrl judged judged share share
    set seed [tdc::dll_loop_lock $preamble $trim 0.40 0.41 loop_seed]
    set vctrl [dict get $seed vctrl]
    set share [tdc::edge_share $preamble $trim $vctrl]
    tdc::spawn lines 0 bench::lines
    set judged [tdc::run_deck judged [tdc::conversions_deck $preamble $trim $vctrl $conversions]]
}

# Both lines' taps at the lock point from the start of one whole-TDC
# conversion, and every arbiter's offset on copies of its own taps' edges.
proc bench::lines {} {
    upvar #0 preamble preamble trim trim vctrl vctrl offsets offsets x x y y
    lassign [lines::taps $preamble $trim $vctrl 0 taps] x y
    set offsets [lines::arbiter_offsets $preamble [dict get $x edges] [dict get $y edges] 0 \
        [lrepeat 84 -2e-12] [lrepeat 84 6e-12]]
}

tdc::run_chains {
    dll_fast 2 {bench::closed_loop fast}
    lock 2 bench::lock
    dll_slow 0 {bench::closed_loop slow}
}

# DLL CLOSED LOOP FROM EACH RAIL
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
    set closed($rail) [bench::settled_control $rail]
}

# FORCED LOCK POINT
# The search on the closed-loop deck, where the conversions ran.
set loop_lock [dict get $seed vctrl]
spicerun::figure vctrl_lock_v [format %.4f $vctrl]
if {[info exists closed(slow)]} {
    spicerun::figure vctrl_loop_deck_lock_from_slow_rail_v [format %.4f $closed(slow)]
}
spicerun::figure dll_lock_error_ps [format %.4f [expr {[dict get $seed error] * 1e12}]]
spicerun::figure dll_loop_deck_evaluations [llength [dict get $seed evaluations]]
spicerun::figure line_y_sensitivity_ps_per_mv [format %.4f [expr {[dict get $seed sensitivity] * 1e9}]]

# PUMP RIPPLE
# The control's swing over the last cycle from the fast rail, and the change
# of tau2 that its excursion before the comparison gives the rising edges.
lassign [dict get $loop(fast) ripple] swing excursion
spicerun::figure dll_ripple_mv [format %.3f [expr {$swing * 1e3}]]
spicerun::figure dll_ripple_tau2_ps [format %.4f [expr {abs($excursion * [dict get $seed sensitivity]) / 9.0 * 1e12}]]

# CONTROL KICK AND EDGE SHARE
# The element control's swing from REF to the capture edge in the last cycle
# from the fast rail, where line Y's elements switch with every tap, and the
# rising edges' share of a 50 mV control step against the falling edges'.
spicerun::figure vce_conversion_swing_mv [format %.3f [expr {[dict get $loop(fast) kick] * 1e3}]]
spicerun::figure dll_edge_share [format %.4f [dict get $share share]]
spicerun::figure dll_edge_share_error_pct [format %.2f [expr {abs([dict get $share share] - 1.0) * 100}]]

# CONVERSIONS IN A ROW AND ARBITER OFFSETS
lassign [tdc::read_conversions [file join $judged conversion.txt] $conversions] results edges
set lock [lindex $results end]
foreach offset $offsets {
    if {$offset == Inf || $offset == -Inf} { error "an arbiter with no mismatch decided one way at every skew" }
}
set others [lrange $offsets 1 end]
spicerun::figure arbiter_offset_ps [format %.3f [expr {[tcl::mathop::+ {*}$others] / [llength $others] * 1e12}]]
spicerun::figure arbiter_offset_spread_ps [format %.3f [expr {([tcl::mathfunc::max {*}$others] - [tcl::mathfunc::min {*}$others]) * 1e12}]]
spicerun::figure arbiter0_offset_ps [format %.3f [expr {[lindex $offsets 0] * 1e12}]]

# RESET WINDOW
# Each conversion's reset ends at the later of rstb and setb high again and
# the last taps of both lines low, and must end before the next REF edge.
set ends [lmap result $results {dict get $result reset_end}]
lassign [tdc::reset_margin $ends $edges] margin margin_conversion
spicerun::figure reset_margin_ns [format %.3f [expr {$margin * 1e9}]]
spicerun::figure reset_margin_conversion $margin_conversion

# COMPOSED THRESHOLDS
# Tap times from the short conversion and each arbiter's own offset, held
# against the last of three conversions in a row with the same offsets.
set rise_x [dict get $x taps]
set rise_y [dict get $y taps]
set thresholds [lines::thresholds $rise_x $rise_y $offsets]
set linearity [tdc::linearity $thresholds]
set step [dict get $linearity step]
spicerun::figure step_ps [format %.4f [expr {$step * 1e12}]]
spicerun::figure range_ps [format %.2f [expr {[dict get $linearity range] * 1e12}]]
spicerun::figure inl_nominal_lsb [format %.4f [expr {abs([dict get $linearity inl])}]]
spicerun::figure inl_worst_code [dict get $linearity inl_code]
lassign [lines::compare $thresholds $offsets [dict get $linearity fit_step] [list $lock]] composition composition_all misses
spicerun::figure composition_error_lsb [format %.4f $composition]
spicerun::figure composition_error_all_codes_lsb [format %.4f $composition_all]
spicerun::figure power_tdc_uw [format %.1f [expr {[dict get $lock power] * 1e6}]]
spicerun::figure power_bias_uw [format %.2f [expr {[dict get $lock bias_power] * 1e6}]]
set ratio_error [tdc::ratio_error $rise_x $rise_y]
spicerun::figure ratio_error_ps [format %.4f [expr {abs($ratio_error) * 1e12}]]
spicerun::figure ratio_error_signed_ps [format %.4f [expr {$ratio_error * 1e12}]]

# REFERENCE DROPOUT
# The control's drift over the dropout from the settled lock point, and the
# move that it gives code 42's threshold (tau2 through the sensitivity of the
# closed-loop deck's forced search), in TDC steps, against where it was.
if {[info exists dropout]} {
    lassign [tdc::read_dropout [file join $dropout dropout.txt] $dropout_start $dropout_length] drift
    set sensitivity [dict get $seed sensitivity]
    spicerun::figure dll_dropout_drift_mv [format %.4f [expr {$drift * 1e3}]]
    spicerun::figure dll_dropout_tau2_ps [format %.4f [expr {$sensitivity * $drift / 9.0 * 1e12}]]
    set shift [tdc::threshold_shift $drift $sensitivity $step $dropout_code]
    spicerun::figure dll_dropout_code${dropout_code}_lsb [format %.4f [expr {abs($shift)}]]
}

# DLL LOCK POINTS
# The closed loop's settled falling-edge errors from both rails are compared
# with each other, and its settled control from each rail with the forced
# search on the same deck, the worse rail printed.
if {[info exists final_error(fast)] && [info exists final_error(slow)]} {
    spicerun::figure dll_rail_gap_lsb [format %.4f [expr {abs($final_error(fast) - $final_error(slow)) / $step}]]
}
if {[info exists closed(fast)] && [info exists closed(slow)]} {
    set distances [lmap rail {fast slow} {
        tdc::lock_distance $closed($rail) $loop_lock [dict get $seed sensitivity] $step
    }]
    spicerun::figure dll_lock_distance_lsb [format %.4f [tcl::mathfunc::max {*}$distances]]
}

# RUN COST
# Time points and ngspice CPU of each part of the bench, and the transistors
# of each kind of deck.
source [file join [file dirname [file normalize [info script]]] lib cost.tcl]
cost::parts $tdc::costs
foreach {kind deck} [list \
    line_x [tdc::line_x_deck $preamble $trim 1e-9] \
    dll_loop [tdc::dll_loop_deck $preamble $trim fast 1] \
    dropout [tdc::dropout_deck $preamble $trim 0.4 1e-9] \
    conversion [tdc::conversion_deck $preamble $trim $vctrl 1e-9] \
    taps [lines::conversions_deck $preamble $trim $vctrl [list $tdc::div_lag] 0 1e-9]] {
    spicerun::figure devices_$kind [tdc::device_count $deck]
}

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

# BENCH CPU
cost::report
