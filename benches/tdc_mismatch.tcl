set here [file dirname [file normalize [info script]]]
source [file join $here lib spicerun.tcl]
source [file join $here lib buffer.tcl]

set preamble [spicerun::preamble tdc]
set seeds {1 2 3 4 5 6 7 8 9 10}
set check_seed 1
set check_codes {10 42 74}
set check_placements {-0.2 0.2}        ;# steps from each checked threshold
set offset_span 2.4e-12                 ;# arbiter bracket about the nominal offset
set trim_slope -0.42e-12                ;# tau1 a code, until the nominal search measures it
set dll_tolerance 2e-3                  ;# V, about 0.04 ps of 9 tau2
set tap_margin 70e-12                   ;# run beyond the last tap's rise, for its whole edge
if {![info exists ::env(TDC_WORKERS)]} { set tdc::workers 2 }

# Gmin stepping left Sparse an ordering that took the whole-TDC taps run
# from 42 to 266 s at tt, and KLU gave the same taps to 1e-5 ps in 31 s.
# tdc::options already starts with source stepping.
set lines::solver "klu"
spicerun::figure mismatch_sigma_mv [expr {$mismatch::sigma * 1e3}]

namespace eval bench {}

# ONE TRIM CODE
# A seed's DLL lock point on the DLL's falling-edge deck and both lines'
# taps from the start of one whole-TDC conversion there. Returns tau1 from
# those taps, since line X does not depend on the control.
proc bench::at_code {seed code} {
    upvar #0 preamble preamble nominal nominal point point dll_tolerance tolerance tap_margin margin
    if {$seed == 0} {
        set dll [lines::dll_lock $preamble $code 0 0.40 0.44 {} dll_s0c$code falling $tolerance]
        set length {}
    } else {
        # A seed's next code starts from its own lock point at the last one.
        set start $nominal
        foreach name [array names point $seed,*] { set start $point($name) }
        set dll [lines::dll_lock $preamble $code $seed [dict get $start vctrl] {} [dict get $start dll_slope] \
            dll_s${seed}c$code falling $tolerance]
        set length [expr {[lindex [dict get $nominal x taps] 16] + $margin}]
    }
    set vctrl [dict get $dll vctrl]
    lassign [lines::taps $preamble $code $vctrl $seed taps_s${seed}c$code {} $length] x y lag
    set point($seed,$code) [dict create vctrl $vctrl dll_slope [dict get $dll slope] dll_error [dict get $dll error] x $x y $y lag $lag]
    set taps [dict get $x taps]
    return [expr {([lindex $taps 16] - [lindex $taps 0]) / 16.0}]
}

proc bench::line_x_tau {code} {
    upvar #0 preamble preamble
    return [dict get [lines::line_x $preamble $code 0.40 0 line_x_$code] tau]
}

# NOMINAL TDC
# Line X's own deck finds the trim code from the middle, and the whole
# TDC's taps then settle it as they do for every seed. The nominal trim,
# DLL point and arbiter offsets start every seed's searches.
proc bench::nominal {} {
    upvar #0 preamble preamble nominal nominal point point seeds seeds trim_slope trim_slope
    lassign [lines::trim_search bench::line_x_tau 16 $trim_slope] start known slope
    lassign [lines::trim_search [list bench::at_code 0] $start $slope] trim
    set entry $point(0,$trim)
    set offsets [lines::arbiter_offsets $preamble [dict get $entry x edges] [dict get $entry y edges] 0 \
        [lrepeat 84 -2e-12] [lrepeat 84 6e-12] arbiters_s0]
    set nominal [dict merge $entry [dict create trim $trim slope $slope offsets $offsets line_x $known]]
    foreach seed $seeds { tdc::spawn seed$seed 1 [list bench::seed $seed] }
}

# ONE SEED
# The trim as the calibration picks it, the DLL's lock point and both
# lines' taps at that code, and every arbiter's offset, each with the
# seed's offsets on every device.
proc bench::seed {seed} {
    upvar #0 preamble preamble nominal nominal point point result result offset_span span check_seed check_seed
    lassign [lines::trim_search [list bench::at_code $seed] [dict get $nominal trim] [dict get $nominal slope]] trim known
    set entry $point($seed,$trim)
    set low [lmap offset [dict get $nominal offsets] { expr {$offset - $span} }]
    set high [lmap offset [dict get $nominal offsets] { expr {$offset + $span} }]
    set offsets [lines::arbiter_offsets $preamble [dict get $entry x edges] [dict get $entry y edges] $seed $low $high arbiters_s$seed]
    set thresholds [lines::thresholds [dict get $entry x taps] [dict get $entry y taps] $offsets]
    set transitions [lines::transitions $thresholds]
    set vctrl [dict get $entry vctrl]
    set rail [expr {$vctrl < 0.005 || $vctrl > [spicerun::setting vdd] - 0.005}]
    set result($seed) [dict merge $entry [dict create trim $trim codes [dict keys $known] rail $rail offsets $offsets \
        thresholds $thresholds transitions $transitions linearity [tdc::linearity $transitions] \
        stuck [expr {84 - [llength $transitions]}]]]
    if {$seed == $check_seed} { bench::check $seed }
}

# COMPOSITION CHECK
# Whole-TDC conversions with the seed's offsets, at its trim and DLL point,
# placed a fraction of a step either side of chosen composed thresholds
# (the seed's short whole-TDC run and arbiter deck). The lag at the TDC's
# inputs differs from the source's, so every placement takes the difference
# that the seed's taps run shows. Each threshold runs in its own chain.
proc bench::check {seed} {
    upvar #0 check_codes codes
    foreach code $codes { tdc::spawn check_$code 2 [list bench::check_threshold $seed $code] }
}

proc bench::check_threshold {seed code} {
    upvar #0 result result conversions conversions check_placements placements
    set entry $result($seed)
    set composed [lindex [dict get $entry thresholds] $code]
    set index 0
    foreach placement $placements {
        set lag [expr {$composed + $placement * [dict get $entry linearity fit_step]}]
        set conversions($code,$placement) [convert $seed $code check_${code}_[incr index] $lag]
    }
}

# One conversion with DIV at lag after REF at the TDC's inputs.
proc bench::convert {seed code name lag} {
    upvar #0 preamble preamble result result tap_margin margin
    set entry $result($seed)
    set shift [expr {[dict get $entry lag] - $tdc::div_lag}]
    set length [expr {max([lindex [dict get $entry x taps] 16], $lag + [lindex [dict get $entry y taps] 9]) + $margin}]
    set conversion [lines::conversion $preamble [dict get $entry trim] [dict get $entry vctrl] $seed $name [expr {$lag - $shift}] $length]
    dict set conversion arbiter $code
    return $conversion
}

tdc::run_chains {nominal 2 bench::nominal}

# NOMINAL FIGURES
set linearity [tdc::linearity [lines::thresholds [dict get $nominal x taps] [dict get $nominal y taps] [dict get $nominal offsets]]]
spicerun::figure nominal_trim [dict get $nominal trim]
spicerun::figure nominal_vctrl_v [format %.4f [dict get $nominal vctrl]]
spicerun::figure nominal_step_ps [format %.4f [expr {[dict get $linearity fit_step] * 1e12}]]
spicerun::figure nominal_inl_lsb [format %.4f [expr {abs([dict get $linearity inl])}]]
spicerun::figure nominal_inl_code [dict get $linearity inl_code]
spicerun::figure nominal_trim_slope_ps [format %.4f [expr {[dict get $nominal slope] * 1e12}]]

# SEEDS
# The code is the ones count of the arbiters, so its transitions are the
# thresholds in rising order, and the INL, step and range are taken over
# them.
puts "seed  trim  vctrl_v  fall_error_ps  ratio_error_ps  tau1_ps  step_ps  range_ps  inl_lsb  worst_code  note"
set worst 0.0
set worst_seed ""
set trim_ends 0
set dll_rails 0
set stuck 0
set steps {}
set ranges {}
set controls {}
set ratios {}
set table [open [file join [spicerun::setting dir] inl_by_code.csv] w]
puts $table "code,[join [lmap seed $seeds { format seed%d $seed }] ,]"
set columns {}
foreach seed $seeds {
    set entry $result($seed)
    set fit [dict get $entry linearity]
    set inl [expr {abs([dict get $fit inl])}]
    set taps [dict get $entry x taps]
    set ratio [tdc::ratio_error $taps [dict get $entry y taps]]
    set notes {}
    if {[dict get $entry trim] in {0 31}} { lappend notes "trim at its end" }
    if {[dict get $entry rail]} { lappend notes "DLL at a rail" }
    if {[dict get $entry stuck]} { lappend notes "[dict get $entry stuck] arbiters stuck" }
    if {[llength [dict get $entry codes]] > 1} { lappend notes "codes [join [dict get $entry codes] {, }] run" }
    puts [format "%4d  %4d  %.4f  %+7.3f  %+7.3f  %7.3f  %.4f  %8.2f  %7.3f  %4d  %s" $seed [dict get $entry trim] \
        [dict get $entry vctrl] [expr {[dict get $entry dll_error] * 1e12}] [expr {$ratio * 1e12}] \
        [expr {([lindex $taps 16] - [lindex $taps 0]) / 16.0 * 1e12}] [expr {[dict get $fit step] * 1e12}] \
        [expr {[dict get $fit range] * 1e12}] [dict get $fit inl] [dict get $fit inl_code] [join $notes ", "]]
    if {[dict get $entry trim] in {0 31}} { incr trim_ends }
    if {[dict get $entry rail]} { incr dll_rails }
    incr stuck [dict get $entry stuck]
    lappend steps [dict get $fit step]
    lappend ranges [dict get $fit range]
    lappend controls [dict get $entry vctrl]
    lappend ratios [expr {abs($ratio)}]
    if {$worst_seed eq "" || $inl > $worst} {
        set worst $inl
        set worst_seed $seed
    }
    lappend columns [lines::inl_by_code [dict get $entry transitions]]
}
for {set code 0} {$code < 84} {incr code} {
    puts $table "$code,[join [lmap column $columns { expr {$code < [llength $column] ? [format %.4f [lindex $column $code]] : ""} }] ,]"
}
close $table
spicerun::figure inl_lsb [format %.4f $worst]
spicerun::figure worst_seed $worst_seed
spicerun::figure seeds [llength $seeds]
spicerun::figure seeds_trim_at_end $trim_ends
spicerun::figure seeds_dll_at_rail $dll_rails
spicerun::figure stuck_arbiters $stuck
spicerun::figure step_worst_ps [format %.4f [expr {[tcl::mathfunc::max {*}$steps] * 1e12}]]
spicerun::figure range_worst_ps [format %.2f [expr {[tcl::mathfunc::min {*}$ranges] * 1e12}]]
spicerun::figure vctrl_lowest_v [format %.4f [tcl::mathfunc::min {*}$controls]]
spicerun::figure vctrl_highest_v [format %.4f [tcl::mathfunc::max {*}$controls]]
spicerun::figure ratio_error_worst_ps [format %.4f [expr {[tcl::mathfunc::max {*}$ratios] * 1e12}]]

# Offsets and thresholds by arbiter, nominal and of every seed, in ps
set nominal_thresholds [lines::thresholds [dict get $nominal x taps] [dict get $nominal y taps] [dict get $nominal offsets]]
set table [open [file join [spicerun::setting dir] thresholds_by_arbiter.csv] w]
puts $table "arbiter,i,j,nominal_offset,nominal_threshold,[join [lmap seed $seeds { format seed%d_offset,seed%d_threshold $seed $seed }] ,]"
foreach pair [tdc::arbiters] {
    lassign $pair m i j
    set row [list $m $i $j]
    foreach list [list [dict get $nominal offsets] $nominal_thresholds] { lappend row [format %.4f [expr {[lindex $list $m] * 1e12}]] }
    foreach seed $seeds {
        foreach key {offsets thresholds} { lappend row [format %.4f [expr {[lindex [dict get $result($seed) $key] $m] * 1e12}]] }
    }
    puts $table [join $row ,]
}
close $table

# ARBITER OFFSETS
# Each seed's offsets against the nominal ones, arbiter by arbiter, so that
# the spread is the mismatch's alone.
set differences {}
foreach seed $seeds {
    foreach offset [dict get $result($seed) offsets] reference [dict get $nominal offsets] {
        if {$offset ni {Inf -Inf} && $reference ni {Inf -Inf}} { lappend differences [expr {$offset - $reference}] }
    }
}
spicerun::figure arbiter_offset_sigma_ps [format %.4f [expr {[buffer::deviation $differences] * 1e12}]]

# CHECK FIGURES
# Every arbiter of every conversion is read against its threshold from the
# conversion's own taps and the arbiter deck's offset, that is against the
# lag at its own inputs.
set entry $result($check_seed)
set step [dict get $entry linearity fit_step]
set results {}
set placed {}
puts "composition check on seed $check_seed:"
puts "arbiter  placement  lag_ps  ones  steps_from_own_threshold"
foreach code $check_codes {
    foreach placement $check_placements {
        if {![info exists conversions($code,$placement)]} { error "the check conversion of arbiter $code at $placement did not run" }
        set conversion $conversions($code,$placement)
        lappend results $conversion
        set distance [lines::placement [dict get $entry offsets] $step $conversion]
        lappend placed [expr {abs($distance)}]
        puts [format "%7d  %9s  %7.3f  %4d  %+.3f" $code $placement [expr {[dict get $conversion lag] * 1e12}] \
            [tcl::mathop::+ {*}[dict get $conversion code]] $distance]
    }
}
lassign [lines::compare [dict get $entry thresholds] [dict get $entry offsets] $step $results] composition composition_all misses
puts "composition_error_lsb is taken over the thresholds within 4 codes of each conversion's code"
spicerun::figure composition_error_lsb [format %.4f $composition]
spicerun::figure composition_error_all_codes_lsb [format %.4f $composition_all]
spicerun::figure decision_conversions [llength $results]
spicerun::figure decision_misses $misses
spicerun::figure decision_nearest_lsb [format %.4f [tcl::mathfunc::min {*}$placed]]
spicerun::figure decision_farthest_lsb [format %.4f [tcl::mathfunc::max {*}$placed]]

# RUN COST
# Runs of every seed are counted by kind.
source [file join [file dirname [file normalize [info script]]] lib cost.tcl]
set kinds [dict create]
dict for {part cost} $tdc::costs {
    regsub {_s[0-9]+(c[0-9]+)?$|^(check)_[0-9]+$} $part {\2} kind
    dict for {key value} $cost { dict set kinds $kind $key [expr {[dict exists $kinds $kind $key] ? [dict get $kinds $kind $key] + $value : $value}] }
}
cost::parts $kinds
set vctrl [dict get $nominal vctrl]
set trim [dict get $nominal trim]
foreach {kind deck} [list \
    line_x [lines::deck $preamble x $trim $vctrl] \
    dll [lines::dll_deck $preamble $trim $vctrl] \
    taps [lines::conversions_deck $preamble $trim $vctrl [list $tdc::div_lag] 0 1e-9] \
    arbiters [lines::arbiter_deck $preamble [lrepeat 17 {-1e-12 0 1e-12 0.7}] [lrepeat 10 {-1e-12 0 1e-12 0.7}] [lrepeat 84 0] 1e-10]] {
    spicerun::figure devices_$kind [tdc::device_count $deck]
}

# BENCH CPU
cost::report
