set here [file dirname [file normalize [info script]]]
source [file join $here lib spicerun.tcl]
source [file join $here lib buffer.tcl]

set preamble [spicerun::preamble]
set seeds 100
set per_deck 10
set trim_slope -0.42e-12                ;# tau1 a code at tt, the search's first step

# KLU took three times the iterations of Sparse on the buffer decks at ff,
# so these decks keep Sparse, with source stepping first as tdc::options
# has it.

# LINE X TRIM
# The buffer runs at the corner's own trim code, as the search on the tdc
# bench's line X deck finds it.
lassign [lines::trim_search [list buffer::line_x_tau $preamble] 16 $trim_slope] trim known
set tau1 [dict get $known $trim]
spicerun::figure trim_code $trim
spicerun::figure tau1_ps [format %.3f [expr {$tau1 * 1e12}]]

# SEEDED COPIES
# Seeds 1 to 100, ten copies a deck, with the nominal copy (seed 0) ahead of
# them in the first deck.
set jobs {}
set groups {}
for {set first 1} {$first <= $seeds} {incr first $per_deck} {
    set group {}
    for {set seed $first} {$seed < $first + $per_deck && $seed <= $seeds} {incr seed} { lappend group $seed }
    if {$first == 1} { set group [linsert $group 0 0] }
    lappend groups $group
    lappend jobs buffer_[llength $groups] [buffer::deck $preamble $trim $group]
}
set delays {}
foreach folder [tdc::await $jobs] group $groups {
    lappend delays {*}[buffer::read [file join $folder buffer.txt] [llength $group]]
}
if {[llength $delays] != $seeds + 1} { error "[llength $delays] copies measured, not [expr {$seeds + 1}]" }
set delays [lassign $delays nominal]
lassign $nominal tau_rise tau_fall
set rises [lmap pair $delays { lindex $pair 0 }]
set falls [lmap pair $delays { lindex $pair 1 }]

# SPREAD
set spreads [buffer::spreads $rises $falls $tau_rise $tau_fall]
spicerun::figure seeds [llength $delays]
spicerun::figure mismatch_sigma_mv [format %.3f [expr {$mismatch::sigma * 1e3}]]
spicerun::figure tau_rise_ps [format %.3f [expr {$tau_rise * 1e12}]]
spicerun::figure tau_fall_ps [format %.3f [expr {$tau_fall * 1e12}]]
spicerun::figure mean_rise_ps [format %.3f [expr {[tcl::mathop::+ {*}$rises] / [llength $rises] * 1e12}]]
spicerun::figure mean_fall_ps [format %.3f [expr {[tcl::mathop::+ {*}$falls] / [llength $falls] * 1e12}]]
spicerun::figure buffer_rise_sigma_pct [format %.3f [dict get $spreads rise]]
spicerun::figure buffer_fall_sigma_pct [format %.3f [dict get $spreads fall]]
spicerun::figure buffer_difference_sigma_pct [format %.3f [dict get $spreads difference]]
spicerun::figure buffer_sigma_pct [format %.3f [dict get $spreads worst]]

# RUN COST
source [file join [file dirname [file normalize [info script]]] lib cost.tcl]
cost::parts $tdc::costs
spicerun::figure devices_copy [expr {[tdc::device_count [buffer::deck $preamble $trim {0 0}]] - [tdc::device_count [buffer::deck $preamble $trim 0]]}]

# BENCH CPU
cost::report
