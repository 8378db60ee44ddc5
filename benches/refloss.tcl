source [file join [file dirname [file normalize [info script]]] lib inlock.tcl]

set active 4
set flag_room 4
set hold 1.5
set period $inlock::ref_period
set settle $inlock::settle

# The flag comes from the logic, so the bench stops before the presets
# when the co-simulated logic cannot raise it.
set dir [inlock::open_bench {} ref_lost]
set half [expr {[spicerun::setting vdd] / 2.0}]

# LOOP IN LOCK, THEN NO REFERENCE
# REF runs the settling cycles and ACTIVE cycles of phase lock, then its
# source stays low. The run leaves room for a flag as late as the row allows
# and HOLD periods after it, since the hold is judged from half a period
# after the flag.
set state [inlock::start]
set edges [inlock::reference_edges [dict get $state first_edge] [expr {$settle + $active}]]
set missing [expr {[lindex $edges end] + $period}]
set tstop [expr {$missing + ($flag_room + $hold) * $period}]

set bits [lmap i {8 7 6 5 4 3 2 1 0} { set i fine$i }]
set probes [concat v(ref) v(code) v(xana.dco_out) v(ref_lost) v(div_clk) [inlock::fine_probes]]
set log [spicerun::run refloss [inlock::deck $state $edges $tstop refloss $probes]]
set data [inlock::columns [file join $dir refloss.txt] [concat ref code dco ref_lost div $bits]]
set time [dict get $data time]
inlock::check_edges $state $time [dict get $data div]

# LOSS FLAG
set ref_edges [loopmeasure::crossings $time [dict get $data ref] $half rise]
if {[llength $ref_edges] != [llength $edges]} {
    error "REF crossed [llength $ref_edges] times at the TDC input for [llength $edges] source edges"
}
set flag_periods [inlock::flag_delay $ref_edges $time [dict get $data ref_lost] $half $period]
set flagged [expr {[lindex $ref_edges end] + (1 + $flag_periods) * $period}]
spicerun::figure flag_periods [format %.3f $flag_periods]

# CODES BEFORE THE LOSS
# The TDC code just before each capture edge, and FINE at each REF edge.
set fine [inlock::codes [lmap bit $bits { dict get $data $bit }] $half]
set tdc_codes {}
set fine_codes {}
foreach tref $ref_edges {
    lappend tdc_codes [expr {round([loopmeasure::sample $time [dict get $data code] [expr {$tref + $period / 2 - 50e-12}]])}]
    lappend fine_codes [lindex $fine [lsearch -sorted -real -bisect $time $tref]]
}
puts "TDC codes of the cycles before the loss: [lrange $tdc_codes $settle end]"
puts "FINE at the REF edges before the loss: $fine_codes"

# CODE AGAINST LAG
# The same figure as the loop bench's, over the cycles in lock before the loss.
set acted [lrange $ref_edges $settle end]
set div_edges [loopmeasure::crossings $time [dict get $data div] $half rise]
set lags [lmap pair [loopmeasure::phase_errors $acted $div_edges 0.5e-9 1.5e-9] { lindex $pair 1 }]
puts "DIV lags of the cycles before the loss (ps): [lmap lag $lags { format %.2f [expr {$lag * 1e12}] }]"
set lag_error [loopmeasure::code_lag_error [lrange $tdc_codes $settle end] $lags [expr {$kadra::step_ps * 1e-12}] 83]
spicerun::figure code_lag_error_lsb [format %.2f $lag_error]

# HELD CODE AND FREQUENCY
# The hold is judged from half a period after the flag to the end of the run.
# The code restored is the one FINE had at the third REF edge before the
# last, four updates before the loss.
set from [expr {$flagged + $period / 2}]
if {$tstop - $from < $period} { error "the flag at $flagged leaves less than a period of hold in the run" }
lassign [inlock::code_changes $time $fine $from $tstop] held changes
set dco [dict get $data dco]
set before [inlock::frequency $time $dco $half [lindex $ref_edges $settle] $missing]
set after [inlock::frequency $time $dco $half $from $tstop]
puts "DCO [format %.6f [expr {$before / 1e9}]] GHz before the loss, [format %.6f [expr {$after / 1e9}]] GHz while held at FINE $held"

spicerun::figure hold_shift_ppm [format %.1f [inlock::shift_ppm $before $after]]
spicerun::figure held_fine $held
spicerun::figure fine_changes $changes
spicerun::figure restore_error_lsb [expr {$held - [lindex $fine_codes end-3]}]
kadra::run_statistics $log

# BENCH CPU
source [file join [file dirname [file normalize [info script]]] lib cost.tcl]
cost::report
