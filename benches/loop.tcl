set here [file dirname [file normalize [info script]]]
source [file join $here lib inlock.tcl]
source [file join $here lib blocks.tcl]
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
    set deck [kadra::loop_deck $vvp $tfirst [expr {$tref0 - 0.5e-9}] $tstop loop $start {v(Xana.vctrl) v(Xana.dco_out)}]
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

# BLOCKS
# The TDC at the preset trim and DLL point, the DCO's gain at the preset codes
# and the divider's delay, measured in a worker beside the whole loop.
set worker [blocks::start [file join $dir blocks] $band $fine $trim $vctrl $modulus $lock_code]

set initial "v(Xana.vctrl)=$vctrl"
spicerun::figure divider_delay_ps [format %.2f [expr {$delay * 1e12}]]
set offset_ppm [expr {($dco_hz / ($modulus / $kadra::ref_period) - 1) * 1e6}]

set start [kadra::operating_point $band $fine $modulus $trim $initial]
set multiplier [presets::multiplier $fit $tau1 $modulus]
spicerun::figure preset_multiplier $multiplier

# Each cycle's code less the code that the blocks' thresholds give its lag,
# as the mean over the first three conversions and over the rest, and the
# DLL control's move from the preset over the run.
proc code_offsets {path lags codes blocks} {
    global vctrl
    set step [expr {[dict get $blocks step_ps] * 1e-12}]
    set offset [expr {[dict get $blocks offset_ps] * 1e-12}]
    set differences {}
    foreach lag $lags code $codes {
        set static [expr {max(0, min(84, int(floor(($lag - $offset) / $step)) + 1))}]
        lappend differences [expr {$code - $static}]
    }
    set first [lrange $differences 0 2]
    set rest [lrange $differences 3 end]
    puts "code offsets by cycle, against the blocks' thresholds: [join [lmap d $differences { format %.0f $d }]]"
    spicerun::figure start_code_offset_lsb [format %.2f [expr {[tcl::mathop::+ {*}$first] / double([llength $first])}]]
    spicerun::figure settled_code_offset_lsb [format %.2f [expr {[tcl::mathop::+ {*}$rest] / double([llength $rest])}]]
    set columns [spicerun::read_table $path]
    set control [lindex $columns 6]
    spicerun::figure vctrl_move_mv [format %.2f [expr {([lindex $control end] - $vctrl) * 1e3}]]
    spicerun::figure vctrl_swing_mv [format %.2f [expr {([tcl::mathfunc::max {*}$control] - [tcl::mathfunc::min {*}$control]) * 1e3}]]
}

# Phase-error response of the model, started at the transistor run's initial
# error, and its largest difference from that run's response. The model's
# parameters are the blocks' own, measured at the preset codes beside the
# whole loop. Each response is taken from its own code 42 lag: the block
# thresholds' for the transistors and the centre of the model's straight-line
# code 42 for the model. phase_step places its first lag against the model's
# threshold above code 42, and a second run corrects any miss of the start.
proc model_error {run lags blocks reference} {
    global corner lock_code cycles
    set fit [dict create FINE_LOW [dict get $blocks fine_low] FINE_HIGH [dict get $blocks fine_high] \
        PERIOD_LOW_FS [dict get $blocks period_low_fs] PERIOD_HIGH_FS [dict get $blocks period_high_fs]]
    set set [kadra::model_set $corner $fit [dict get $blocks step_ps] [dict get $blocks offset_ps] \
        [dict get $blocks divider_delay_ps] "block measurements of the loop bench at $corner"]
    set step [expr {[dict get $blocks step_ps] * 1e-12}]
    set model_reference [expr {[dict get $blocks offset_ps] * 1e-12 + ($lock_code - 0.5) * $step}]
    set initial [expr {[lindex $lags 0] - $reference}]
    set error [expr {$initial - 0.5 * $step}]
    foreach pass {first second} {
        set model [model::phase_step $set $::band $::fine $::trim -multiplier $::multiplier -error $error -cycles $cycles \
            -lock_code $lock_code -offset_ppm $::offset_ppm -name model_${run}_$pass]
        set miss [expr {$initial - ([lindex $model 0] - $model_reference)}]
        if {abs($miss) < 0.05e-12} break
        set error [expr {$error + $miss}]
    }
    spicerun::figure model_reference_lag_ps [format %.2f [expr {$model_reference * 1e12}]]
    spicerun::figure model_initial_error_ps [format %.2f [expr {([lindex $model 0] - $model_reference) * 1e12}]]
    spicerun::figure model_residual_ps [format %.2f [expr {([lindex $model end] - $model_reference) * 1e12}]]
    puts "model_error_pct comes from the $run run against the phase-domain model with the measured blocks, started at the same error, each against its own code 42 lag"
    spicerun::figure model_error_pct [format %.2f [loopmeasure::response_error $lags $model $reference $model_reference]]
}

# Step of the whole loop's TDC, the inverse slope of its codes on their lags
# after the first three conversions, against the TDC's static step from the
# blocks. The code is the quantized one, so it is fitted to the lag and not
# the other way round.
proc gain_error {lags codes blocks} {
    set step [loopmeasure::code_step [lrange $codes 3 end] [lrange $lags 3 end] 84]
    set static [expr {[dict get $blocks step_ps] * 1e-12}]
    puts "tdc_step_fit_ps is fitted to the whole loop's codes from the fourth conversion on"
    spicerun::figure tdc_step_fit_ps [format %.3f [expr {$step * 1e12}]]
    spicerun::figure tdc_gain_error_pct [format %.2f [expr {100.0 * abs($step - $static) / $static}]]
}

# WHOLE LOOP
# REF runs two cycles with the logic in reset, because the first conversion
# after the start reads no code, and the first REF edge that the filter acts
# on is placed 30 ps behind the lock code's nominal lag.
if {[catch {whole_loop $band $fine $trim $multiplier $start $div_edges $step_error $cycles} result options]} {
    blocks::stop $worker
    return -options $options $result
}
lassign $result tref0 log
set path [file join $dir loop.txt]
kadra::check_first_update $path $tref0 1
set blocks [blocks::finish $worker]
foreach field {step_ps offset_ps inl_lsb arbiter_offset_ps arbiter0_offset_ps lag42_ps ref_edge_ps div_edge_ps divider_delay_ps} {
    spicerun::figure block_$field [format %.4f [dict get $blocks $field]]
}
spicerun::figure block_kdco_fs_per_lsb [format %.4f [expr {([dict get $blocks period_high_fs] - [dict get $blocks period_low_fs]) \
    / double([dict get $blocks fine_high] - [dict get $blocks fine_low])}]]
spicerun::figure block_cpu_minutes [format %.2f [expr {[dict get $blocks cpu_s] / 60.0}]]

# REF and DIV_CLK at the TDC inputs, 10 % to 50 % of the supply, on the first
# acted-on cycle, beside the worker's block_ref_edge_ps and block_div_edge_ps
lassign [spicerun::read_table $path] time vref vdiv
set vdd [spicerun::setting vdd]
foreach name {ref div} wave [list $vref $vdiv] {
    set edge [loopmeasure::rise_time $time $wave [expr {0.1 * $vdd}] [expr {0.5 * $vdd}] [expr {$tref0 - 0.1e-9}]]
    spicerun::figure ${name}_edge_ps [format %.2f [expr {$edge * 1e12}]]
}

# Lock, the initial error and the residual are taken against code 42's lag
# from the worker's block measurement, a fixed reference.
puts "lock_ns, power_mw, model_error_pct, code_lag_error_lsb, count_errors and sign_errors come from the whole transistor loop"
set reference [expr {[dict get $blocks lag42_ps] * 1e-12}]
lassign [kadra::loop_figures $path $cycles $lock_code $settle $reference] lags codes
spicerun::figure residual_lsb [format %.2f [expr {([lindex $lags end] - $reference) / ([dict get $blocks step_ps] * 1e-12)}]]
kadra::cycle_figures $path $cycles $modulus $settle
kadra::run_statistics $log
spicerun::figure loop_devices [kadra::device_count [kadra::netlist_files $kadra::includes] kadra_analog]

gain_error $lags $codes $blocks
code_offsets $path $lags $codes $blocks
model_error whole_loop $lags $blocks $reference

# BENCH CPU
source [file join [file dirname [file normalize [info script]]] lib cost.tcl]
cost::report
