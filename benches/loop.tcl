set here [file dirname [file normalize [info script]]]
source [file join $here lib inlock.tcl]
source [file join $here .. model loop_model.tcl]

# The model comparison spans 30 reference cycles from the phase step, which
# also leaves the lock rule its 16 cycles of hold after lock at ff (cycle 9).
set modulus 16
set cycles 30
set lock_code 42
set step_error 30e-12
set settle 2

set corner [spicerun::setting corner]
set dir [spicerun::folder]
set kadra::includes "[spicerun::preamble divider tdc kadra_analog]$kadra::options"
set kadra::ring_node $kadra::transistor_ring_node

# The whole transistor loop from the operating point in START, its first
# acted-on REF edge placed ERROR behind the lock code's nominal lag, for
# COUNT cycles from there. DIV must follow the preset's free run until the
# first update. Returns the time of that REF edge and the log.
proc whole_loop {band fine trim multiplier start div_edges error count} {
    global dir lock_code settle
    set vvp [inlock::logic $dir $band $fine $trim $multiplier]
    set tref0 [kadra::reference_time $div_edges [expr {$lock_code * $kadra::step_ps * 1e-12 + $error}] $settle]
    set tfirst [expr {$tref0 - $settle * $kadra::ref_period}]
    set tstop [expr {$tref0 + $count * $kadra::ref_period}]
    set deck [kadra::loop_deck $vvp $tfirst [expr {$tref0 - 0.5e-9}] $tstop loop $start {v(Xana.dco_out)}]
    set log [spicerun::run loop $deck]
    lassign [spicerun::read_table [file join $dir loop.txt]] time vref vdiv
    inlock::check_edges [dict create tref0 $tref0 div_edges $div_edges] $time $vdiv
    return [list $tref0 $log]
}

# PRESET CODES AND VOLTAGES
# Band, fine code, trim and the DLL's lock point come from the preset table
# or, where its entry does not match this circuit and corner, from the
# searches that stand in for the logic's own calibrations.
set presets [presets::corner]
dict with presets {}
set initial "v(Xana.vctrl)=$vctrl"
spicerun::figure divider_delay_ps [format %.2f [expr {$delay * 1e12}]]
set offset_ppm [expr {($dco_hz / ($modulus / $kadra::ref_period) - 1) * 1e6}]

set start [kadra::operating_point $band $fine $modulus $trim $initial]
set multiplier [presets::multiplier $fit $tau1 $modulus]
spicerun::figure preset_multiplier $multiplier

# Phase-error response of the model, started at the transistor run's initial
# error, and its largest difference from that run's response. The model's
# TDC settles a few ps from the nominal lag it is placed against, so a first
# run finds its settled lag and a second starts the same error from there.
proc model_error {run lags codes delay} {
    global corner fit lock_code cycles
    lassign [loopmeasure::step_fit $codes $lags 84] step offset
    set set [kadra::model_set $corner $fit [expr {$step * 1e12}] [expr {$offset * 1e12}] \
        [expr {$delay * 1e12}] "$run run of the loop bench at $corner"]
    set initial [expr {[lindex $lags 0] - [tcl::mathop::+ {*}[lrange $lags end-7 end]] / 8.0}]
    set error $initial
    foreach pass {first second} {
        set model [model::phase_step $set $::band $::fine $::trim -multiplier $::multiplier -error $error -cycles $cycles \
            -lock_code $lock_code -offset_ppm $::offset_ppm -name model_${run}_$pass]
        set settled [expr {[tcl::mathop::+ {*}[lrange $model end-7 end]] / 8.0}]
        set error [expr {$error + $initial - ([lindex $model 0] - $settled)}]
    }
    spicerun::figure tdc_step_fit_ps [format %.3f [expr {$step * 1e12}]]
    spicerun::figure model_initial_error_ps [format %.2f [expr {([lindex $model 0] - $settled) * 1e12}]]
    puts "model_error_pct comes from the $run run against the phase-domain model started at the same error"
    spicerun::figure model_error_pct [format %.2f [loopmeasure::response_error $lags $model 8]]
}

# WHOLE LOOP
# REF runs two cycles with the logic in reset, because the first conversion
# after the start reads no code, and the first REF edge that the filter acts
# on is placed 30 ps behind the lock code's nominal lag.
lassign [whole_loop $band $fine $trim $multiplier $start $div_edges $step_error $cycles] tref0 log
puts "lock_ns, power_mw, model_error_pct, code_lag_error_lsb, count_errors and sign_errors come from the whole transistor loop"
set path [file join $dir loop.txt]
kadra::check_first_update $path $tref0 1
lassign [kadra::loop_figures $path $cycles $lock_code $settle] lags codes
kadra::cycle_figures $path $cycles $modulus $settle
kadra::run_statistics $log
spicerun::figure loop_devices [kadra::device_count [kadra::netlist_files $kadra::includes] kadra_analog]
model_error whole_loop $lags $codes $delay
