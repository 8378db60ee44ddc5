set here [file dirname [file normalize [info script]]]
source [file join $here lib spicerun.tcl]
source [file join $here lib lines.tcl]

set preamble [spicerun::preamble tdc]
set seeds {1 2 3 4 5 6 7 8 9 10}
set check_seed 1
set check_codes {10 42 74}
set offset_span 3e-12                   ;# arbiter bracket about the nominal offset
if {![info exists ::env(TDC_WORKERS)]} { set tdc::workers 2 }
spicerun::figure mismatch_sigma_mv [expr {$mismatch::sigma * 1e3}]

namespace eval bench {}

# NOMINAL TDC
# The trim and DLL point with no offsets start every seed's searches, and
# the nominal arbiter offsets centre their brackets.
proc bench::nominal {} {
    upvar #0 preamble preamble nominal nominal seeds seeds
    lassign [lines::nominal_trim $preamble 0.40 nominal_trim] trim known slope
    set dll [lines::dll_lock $preamble $trim 0 0.40 0.41 {} nominal_dll]
    set vctrl [dict get $dll vctrl]
    lassign [lines::taps $preamble $trim $vctrl 0 nominal_taps] x y
    set offsets [lines::arbiter_offsets $preamble [dict get $x edges] [dict get $y edges] 0 \
        [lrepeat 84 -2e-12] [lrepeat 84 6e-12] nominal_arbiters]
    set nominal [dict create trim $trim slope $slope vctrl $vctrl dll_slope [dict get $dll slope] x $x y $y offsets $offsets]
    foreach seed $seeds { tdc::spawn seed$seed 1 [list bench::seed $seed] }
}

# ONE SEED
# The trim as the calibration picks it, on line X's own deck, the DLL's lock
# point on its own deck, both lines' taps from the start of one whole-TDC
# conversion there and every arbiter's offset, each with the seed's offsets
# on every device.
proc bench::seed {seed} {
    upvar #0 preamble preamble nominal nominal result result offset_span span check_seed check_seed
    set vctrl0 [dict get $nominal vctrl]
    lassign [lines::trim_search $preamble $vctrl0 $seed [dict get $nominal trim] [dict get $nominal slope] seed${seed}_trim] trim known trials
    set dll [lines::dll_lock $preamble $trim $seed $vctrl0 {} [dict get $nominal dll_slope] seed${seed}_dll]
    set vctrl [dict get $dll vctrl]
    lassign [lines::taps $preamble $trim $vctrl $seed seed${seed}_taps] x y
    set low [lmap offset [dict get $nominal offsets] { expr {$offset - $span} }]
    set high [lmap offset [dict get $nominal offsets] { expr {$offset + $span} }]
    set offsets [lines::arbiter_offsets $preamble [dict get $x edges] [dict get $y edges] $seed $low $high seed${seed}_arbiters]
    set thresholds [lines::thresholds [dict get $x taps] [dict get $y taps] $offsets]
    set transitions [lines::transitions $thresholds]
    set rail [expr {$vctrl < 0.005 || $vctrl > [spicerun::setting vdd] - 0.005}]
    set result($seed) [dict create trim $trim vctrl $vctrl rail $rail thresholds $thresholds offsets $offsets \
        transitions $transitions linearity [tdc::linearity $transitions] x [dict get $x taps] y [dict get $y taps] \
        stuck [expr {84 - [llength $transitions]}]]
    if {$seed == $check_seed} { bench::check $seed }
}

# COMPOSITION CHECK
# Whole-TDC conversions with the same seed's offsets, at the trim and DLL
# point that the seed's searches chose, each with DIV halfway between two
# composed thresholds.
proc bench::check {seed} {
    upvar #0 preamble preamble result result check_codes codes check check
    set entry $result($seed)
    set thresholds [dict get $entry thresholds]
    set transitions [dict get $entry transitions]
    set lags [lmap code $codes { expr {([lindex $transitions $code-1] + [lindex $transitions $code]) / 2.0} }]
    set deck [lines::conversions_deck $preamble [dict get $entry trim] [dict get $entry vctrl] $lags $seed]
    set folder [tdc::run_deck seed${seed}_conversions $deck]
    lassign [tdc::read_conversions [file join $folder conversion.txt] [llength $codes]] results
    set step [dict get $entry linearity fit_step]
    lassign [lines::compare $thresholds [dict get $entry offsets] $step $results] worst worst_all misses
    set ones [lmap conversion $results { tcl::mathop::+ {*}[dict get $conversion code] }]
    set check [dict create worst $worst worst_all $worst_all misses $misses ones $ones lags $lags]
}

tdc::run_chains {nominal 2 bench::nominal}

# NOMINAL FIGURES
set linearity [tdc::linearity [lines::thresholds [dict get $nominal x taps] [dict get $nominal y taps] [dict get $nominal offsets]]]
spicerun::figure nominal_trim [dict get $nominal trim]
spicerun::figure nominal_vctrl_v [format %.4f [dict get $nominal vctrl]]
spicerun::figure nominal_step_ps [format %.4f [expr {[dict get $linearity fit_step] * 1e12}]]
spicerun::figure nominal_inl_lsb [format %.4f [expr {abs([dict get $linearity inl])}]]

# SEEDS
# The code is the ones count of the arbiters, so its transitions are the
# thresholds in rising order, and the INL is taken over them.
puts "seed  trim  vctrl_v  step_ps  inl_lsb  worst_code  note"
set worst 0.0
set worst_seed ""
set trim_ends 0
set dll_rails 0
set stuck 0
set table [open [file join [spicerun::setting dir] inl_by_code.csv] w]
puts $table "code,[join [lmap seed $seeds { format seed%d $seed }] ,]"
set columns {}
foreach seed $seeds {
    set entry $result($seed)
    set fit [dict get $entry linearity]
    set inl [expr {abs([dict get $fit inl])}]
    set notes {}
    if {[dict get $entry trim] in {0 31}} { lappend notes "trim at its end" }
    if {[dict get $entry rail]} { lappend notes "DLL at a rail" }
    if {[dict get $entry stuck]} { lappend notes "[dict get $entry stuck] arbiters stuck" }
    puts [format "%4d  %4d  %.4f  %.4f  %7.3f  %4d  %s" $seed [dict get $entry trim] [dict get $entry vctrl] \
        [expr {[dict get $fit fit_step] * 1e12}] [dict get $fit inl] [dict get $fit inl_code] [join $notes ", "]]
    if {[dict get $entry trim] in {0 31}} { incr trim_ends }
    if {[dict get $entry rail]} { incr dll_rails }
    incr stuck [dict get $entry stuck]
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

# CHECK FIGURES
puts "composition check on seed $check_seed: conversions at codes [join $check_codes {, }] read [join [dict get $check ones] {, }] ones"
puts "composition_error_lsb is taken over the thresholds within 4 codes of each conversion's code"
spicerun::figure composition_error_lsb [format %.4f [dict get $check worst]]
spicerun::figure composition_error_all_codes_lsb [format %.4f [dict get $check worst_all]]
spicerun::figure composition_decision_misses [dict get $check misses]

# RUN COST
source [file join [file dirname [file normalize [info script]]] lib cost.tcl]
cost::parts $tdc::costs
foreach {kind deck} [list \
    line_x [lines::deck $preamble x 16 0.4] \
    taps [lines::conversions_deck $preamble 16 0.4 [list $tdc::div_lag] 0 1e-9] \
    arbiters [lines::arbiter_deck $preamble [lrepeat 17 {-1e-12 0 1e-12 0.7}] [lrepeat 10 {-1e-12 0 1e-12 0.7}] [lrepeat 84 0] 1e-10]] {
    spicerun::figure devices_$kind [tdc::device_count $deck]
}

# BENCH CPU
cost::report
