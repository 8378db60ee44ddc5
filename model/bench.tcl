set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {spicerun dco lines} {
    source [file join $root benches lib $library.tcl]
}
foreach library {measure params loop_model} {
    source [file join $root model $library.tcl]
}

# WORKERS
# Run as `bench.tcl noise BAND FINE TRIM`, the script measures the noise
# inputs in the noise folder. A 1 ps step gave the same jitter within 0.1 %
# as 0.5 ps at tt, in half the time, while 1.5 and 2 ps raised it by 3 and
# 4 %, from the larger numerical floor of the impulse sensitivity. Run as
# `bench.tcl start PARAMETER_SET OPTIONS`, it runs one start of the model and
# writes its result into that start's folder. Run as `bench.tcl lines TRIM`,
# it runs the DLL, line and arbiter decks at that trim in the lines folder.
switch -- [lindex $argv 0] {
    lines {
        set ::env(SIGNOFF_DIR) [file join [spicerun::setting dir] lines]
        set folder [spicerun::folder]
        set result [measure::line_decks [spicerun::preamble tdc] [lindex $argv 1] [spicerun::setting vdd]]
        measure::write_lines [file join $folder lines_result.txt] $result
        exit
    }
    noise {
        source [file join $root model noise.tcl]
        set noise::max_step 1e-12
        noise::measure {*}[lrange $argv 1 end]
        exit
    }
    start {
        set options [lrange $argv 2 end]
        set result [model::cold_start [params::read [lindex $argv 1]] {*}$options]
        set out [open [file join [spicerun::setting dir] model_[dict get $options -name] start_result.txt] w]
        puts $out $result
        close $out
        exit
    }
}

set corner [spicerun::setting corner]
set vdd [spicerun::setting vdd]
set dir [spicerun::folder]
set ref_period 2.5e-9
set step_target 2.75e-12
set trim_codes {0 8 16 24 31}
set modulus 16
set script [file normalize [info script]]
set started [clock seconds]

proc elapsed {} {
    return "[expr {[clock seconds] - $::started}] s"
}

# LOCK CODES
# The band whose fine code for 6.4 GHz lies nearest mid-scale.
proc fine_for {set band frequency} {
    lassign [lindex [dict get $set table] $band] high low
    return [expr {511.0 * (1.0 / $frequency - 1.0 / $high) / (1.0 / $low - 1.0 / $high)}]
}

proc lock_codes {set} {
    global modulus ref_period
    set target_ghz [expr {$modulus / $ref_period / 1e9}]
    set lock_fine {}
    for {set band 0} {$band < 128} {incr band} {
        set fine [fine_for $set $band $target_ghz]
        if {$fine < 0 || $fine > 511} { continue }
        if {$lock_fine eq "" || abs($fine - 255.5) < abs($lock_fine - 255.5)} {
            set lock_band $band
            set lock_fine $fine
        }
    }
    if {$lock_fine eq ""} { error "no band reaches $target_ghz GHz" }
    return [list $lock_band [expr {round($lock_fine)}]]
}

# NOISE AND STARTS
# The noise runs and the model's starts go on as workers beside the block
# decks. The noise measures the DCO's and the TDC lines' device noise, which
# the budget shapes by the loop with the fitted gains, and needs only the
# lock codes. Every corner starts at N = 16 with a 1 us reference dropout
# 5 us after the reset release. The slow corner also starts at N = 18 and the
# fast one at N = 14, where a band that cannot reach the target shows, and
# both start from either end trim code.
set starts [list [list -modulus 16 -stop 8.5e-6 -dropout {5e-6 1e-6} -name cold16]]
switch -- $corner {
    ss { lappend starts {-modulus 18 -name cold18} }
    ff { lappend starts {-modulus 14 -name cold14} }
}
if {$corner in {ss ff}} {
    lappend starts {-modulus 16 -trim 0 -name trim0} {-modulus 16 -trim 31 -name trim31}
}
set results {}

proc noise_job {} {
    global dir script lock_band lock_fine lock_trim
    return [measure::script_job noise [file join $dir noise] $script [list noise $lock_band $lock_fine $lock_trim] noise_done 3]
}

proc noise_done {folder} {
    global inputs
    set inputs [file join $folder noise_inputs.txt]
    if {![file exists $inputs]} { error "the noise worker wrote no $inputs" }
    return {}
}

proc start_jobs {parameter_set} {
    global dir script starts
    set jobs {}
    foreach start $starts {
        set options [dict merge {-stop 6e-6} $start]
        set name [dict get $options -name]
        lappend jobs [measure::script_job $name [file join $dir model_$name] $script [concat start [list $parameter_set] $options] \
            [list start_done $name]]
    }
    return $jobs
}

proc start_done {name folder} {
    global results
    dict set results $name [string trim [spicerun::read_file [file join $folder start_result.txt]]]
    return {}
}

# PARAMETER SET FROM THE BLOCKS
# Settling walks the control by each cycle's measured charge over the loop
# capacitor.
proc fit_blocks {} {
    global root dir corner ref_period lock_trim fit
    set table [measure::dco_table]
    set ps_trims {}
    foreach code [lsort -integer [dict keys $measure::steps]] {
        lappend ps_trims $code [expr {[dict get $measure::steps $code] * 1e12}]
    }
    set divider_delay $measure::divider_delay
    puts "blocks measured ([elapsed])"

    # TDC thresholds at the lock trim and DLL point
    # The model's thresholds are the least-squares line through those composed
    # from both lines' taps and every arbiter's offset, so each lies within the
    # INL of the TDC's own, arbiter offsets included. Its step stands for the
    # lock trim's in the trim table, and the other codes keep tau1 / 9.
    set lines $measure::lines
    set vctrl [dict get $lines vctrl]
    set thresholds [tdc::thresholds [dict get $lines xtaps] [dict get $lines ytaps] [dict get $lines offsets]]
    set linearity [tdc::linearity $thresholds]
    lassign [measure::threshold_line $thresholds] lock_step offset
    set trim_deck_step [dict get $ps_trims $lock_trim]
    dict set ps_trims $lock_trim [expr {$lock_step * 1e12}]
    set single [expr {[lindex [dict get $lines xtaps] 0] - [lindex [dict get $lines ytaps] 0]}]

    # DLL settling and dropout
    set evaluations [dict get $lines evaluations]
    set capacitance [measure::pump_capacitance [file join $root build netlist dll_cp.spice] [spicerun::setting cscale]]
    set settle [measure::dll_settle $evaluations $capacitance $ref_period \
        [expr {$measure::dll_tolerance_lsb * $lock_step}] $vctrl]
    puts "dll lock point [format %.4f $vctrl] V, [llength $evaluations] forced runs of the DLL's deck"
    set drift [dict get $lines drift]
    set sensitivity [measure::delay_slope $evaluations $vctrl]
    set rate [measure::tau2_rate $evaluations $vctrl $drift $measure::dropout_length]

    set fit [dict create source "model bench, corner $corner, block measurements" corner $corner \
        table $table trims $ps_trims tdc_codes 84]
    dict set fit tdc_offset_ps [expr {$offset * 1e12}]
    dict set fit divider_delay_ps [expr {$divider_delay * 1e12}]
    dict set fit dll_settle_ns [expr {$settle * 1e9}]
    dict set fit dll_dropout_ps_per_us [expr {$rate * 1e6}]
    params::write [file join $dir model_params.txt] $fit
    set fit [params::read [file join $dir model_params.txt]]

    set low_ends [lmap row $table { lindex $row 1 }]
    set high_ends [lmap row $table { lindex $row 0 }]
    spicerun::figure f_min_ghz [format %.4f [tcl::mathfunc::min {*}$low_ends]]
    spicerun::figure f_max_ghz [format %.4f [tcl::mathfunc::max {*}$high_ends]]
    spicerun::figure lock_trim $lock_trim
    spicerun::figure step_ps [format %.4f [expr {$lock_step * 1e12}]]
    spicerun::figure step_trim_deck_ps [format %.4f $trim_deck_step]
    spicerun::figure range_ps [format %.2f [expr {83 * $lock_step * 1e12}]]
    spicerun::figure tdc_offset_ps [format %.3f [expr {$offset * 1e12}]]
    spicerun::figure tdc_x0_y0_ps [format %.3f [expr {$single * 1e12}]]
    spicerun::figure tdc_inl_lsb [format %.4f [dict get $linearity inl]]
    spicerun::figure vctrl_lock_v [format %.4f $vctrl]
    spicerun::figure line_y_sensitivity_ps_per_mv [format %.4f [expr {$sensitivity * 1e9}]]
    spicerun::figure dll_settle_ns [format %.2f [expr {$settle * 1e9}]]
    spicerun::figure dll_dropout_drift_mv [format %.4f [expr {$drift * 1e3}]]
    spicerun::figure dll_dropout_ps_per_us [format %.5f [expr {$rate * 1e6}]]
    spicerun::figure dll_dropout_cpu_s [format %.1f [dict get $lines dropout_seconds]]
    spicerun::figure divider_delay_ps [format %.2f [expr {$divider_delay * 1e12}]]

    # The logic bench's committed set for this corner must still match.
    set committed [file join $root tests cases logic_params_$corner.txt]
    lassign [params::difference $fit [params::read $committed]] percent field
    puts "largest difference from the logic bench's set [file tail $committed]: $field"
    spicerun::figure logic_params_diff_pct [format %.3f $percent]
}

# PHASE STEP
# The FINE change at REF falling splits the DIV period after the sampled
# edge by the lock lag. The phase-step check runs the phase-domain loop with
# the RTL in preset lock, at a multiplier of one, against the discrete loop
# that gives the transfer, with the TDC's thresholds and the RTL's rounding
# added. Both start 30 ps behind the lock code's nominal lag.
proc loop_figures {} {
    global fit dir modulus lock_band lock_fine lock_trim
    spicerun::figure lock_band $lock_band
    spicerun::figure lock_fine $lock_fine
    spicerun::figure kdco_mhz_per_lsb [format %.4f [expr {1e3 * [params::fine_gain $fit $lock_band $lock_fine]}]]

    set code_gain [model::code_gain $fit $lock_band $lock_fine $lock_trim $modulus]
    set lock_lag [expr {1e-12 * ([dict get $fit tdc_offset_ps] + $model::lock_code * [params::step $fit $lock_trim])}]
    set split [model::split $lock_lag]
    spicerun::figure gain_unity [format %.4f [expr {$code_gain * $model::kp}]]

    set step_error 30e-12
    set step_cycles 30
    set step_tolerance 0.05
    set lags [model::phase_step $fit $lock_band $lock_fine $lock_trim -modulus $modulus -error $step_error -cycles $step_cycles]
    set discrete [model::quantized_step $fit $lock_band $lock_fine $lock_trim $modulus 1.0 [lindex $lags 0] $step_cycles]
    set linear [model::linear_step $code_gain $model::kp $model::ki $split $step_error $step_cycles]
    set nominal [expr {$lock_lag}]
    set disagreement [expr {[model::largest_difference $discrete $lags] * abs([lindex $discrete 0]) / $step_error}]
    set out [open [file join $dir phase_step.txt] w]
    puts $out "# cycle, lag behind the lock code's nominal lag in ps: phase-domain run, discrete loop, linear loop"
    set cycle 0
    foreach a $lags b $discrete c $linear {
        puts $out "$cycle [format %.3f [expr {($a - $nominal) * 1e12}]] [format %.3f [expr {($b - $nominal) * 1e12}]] [format %.3f [expr {$c * 1e12}]]"
        incr cycle
    }
    close $out
    spicerun::figure step_check_pct [format %.2f [expr {100 * $disagreement}]]
    if {$disagreement > $step_tolerance} {
        error "the phase-domain run and the discrete loop differ by [format %.1f [expr {100 * $disagreement}]] % of the step, over the [expr {100 * $step_tolerance}] % allowed"
    }
    puts "phase step checked ([elapsed])"
}

# A parameter set named on the command line stands in for the block
# measurements, to rerun the model alone.
if {[llength $argv] == 1} {
    set parameter_set [file normalize [lindex $argv 0]]
    set fit [params::read $parameter_set]
    set lock_trim [measure::nearest_trim [dict get $fit trims] [expr {$step_target * 1e12}]]
    puts "parameter set [lindex $argv 0]: [dict get $fit source]"
    lassign [lock_codes $fit] lock_band lock_fine
    loop_figures
    measure::run_jobs [concat [list [noise_job]] [start_jobs $parameter_set]]
} elseif {[llength $argv]} {
    error "usage: tclsh model/bench.tcl ?PARAMETER_SET?"
} else {
    # BLOCK MEASUREMENTS
    # Decks run two at a time in folders of their own. DCO: the DCO with two
    # inverter loads, codes stepped behind 2 kOhm, each band at fine 0 and 511
    # for 1.2 settling periods and 2 measured periods. Line X: alone with its
    # bias, trim DAC and tap loads, one conversion a code. TDC at the lock
    # trim: one worker with the DLL's own deck, the line decks cut from the
    # assembly and the arbiter deck (measure::line_decks). Divider: at N = 16
    # from a 6.4 GHz stand-in behind two inverters. The divider goes first
    # beside line X. After that the decks a finished one queues go ahead of
    # older ones, so the DCO table moves on as soon as a deck is read.
    set tdc_preamble [spicerun::preamble tdc]
    set lock_trim {}
    proc ::trims_done {code} {
        global trim_codes step_target tdc_preamble vdd lock_trim
        if {[dict size $measure::steps] < [llength $trim_codes]} { return {} }
        if {$code in $trim_codes} {
            set trims [dict map {code step} $measure::steps { expr {$step * 1e12} }]
            set nearest [measure::target_trim $trims [expr {$step_target * 1e12}]]
            if {$nearest ni $trim_codes} {
                set lock_trim $nearest
                return [measure::trim_jobs $tdc_preamble $nearest ::trims_done]
            }
            set lock_trim $nearest
        }
        set ::trims_measured 1
        puts "trim steps measured ([elapsed])"
        return [list [measure::lines_job $::script $lock_trim]]
    }

    # The noise goes as soon as the lock codes are known, from the table as
    # the parameter set rounds it, and the starts once every block is in.
    set trims_measured 0
    set noise_queued 0
    set fitted 0
    proc ::blocks_progress {} {
        global trims_measured noise_queued fitted lock_band lock_fine dir
        set jobs {}
        if {!$noise_queued && $trims_measured && [measure::dco_measured]} {
            set table [lmap row [measure::dco_table] { lmap value $row { format %.5f $value } }]
            lassign [lock_codes [dict create table $table]] lock_band lock_fine
            lappend jobs [noise_job]
            set noise_queued 1
        }
        if {!$fitted && $noise_queued && [measure::dll_measured] && $measure::divider_delay ne ""} {
            fit_blocks
            loop_figures
            lappend jobs {*}[start_jobs [file join $dir model_params.txt]]
            set fitted 1
        }
        return $jobs
    }
    measure::run_jobs [concat \
        [measure::trim_jobs $tdc_preamble $trim_codes ::trims_done] \
        [measure::dco_jobs [spicerun::preamble] $vdd] \
        [list [measure::divider_job [spicerun::preamble divider] $vdd]]] ::blocks_progress
    if {!$fitted} { error "the block measurements ended without a parameter set" }
}
puts "noise runs and starts done ([elapsed])"

# STARTS
set gains {}
foreach start $starts {
    set options [dict merge {-stop 6e-6} $start]
    set name [dict get $options -name]
    set result [dict get $results $name]
    puts "$name: $result"
    foreach line [model::start_figures $name [dict get $options -stop] $result] { puts $line }
    if {[dict get $result lock] eq ""} { continue }

    # Loop gain after the calibrations
    # The multiplier is the one that the RTL's gain trim set in this start,
    # and the gains are the fit's at the codes it settled on. The multiplier
    # that the fit gives for G = 0.145 is printed beside it for comparison.
    set band [dict get $result band]
    set fine [dict get $result fine]
    set trim [dict get $result trim]
    set multiplier [dict get $result multiplier]
    set code_gain [model::code_gain $fit $band $fine $trim [dict get $options -modulus]]
    set ideal [model::multiplier [expr {$code_gain * $model::kp}]]
    set lag [expr {1e-12 * ([dict get $fit tdc_offset_ps] + $model::lock_code * [params::step $fit $trim])}]
    lassign [model::bandwidth [expr {$code_gain * $multiplier}] $model::kp $model::ki [model::split $lag]] bandwidth peaking
    dict set gains $name [expr {$code_gain * $model::kp * $multiplier}]
    puts "$name settles on band $band, fine $fine, trim $trim, multiplier [format %.4f $multiplier]"
    spicerun::figure multiplier [format %.4f $multiplier]
    spicerun::figure multiplier_ideal [format %.4f $ideal]
    spicerun::figure gain [format %.4f [dict get $gains $name]]
    spicerun::figure bw_mhz [format %.2f [expr {$bandwidth / 1e6}]]
    spicerun::figure peaking_db [format %.3f $peaking]
}

# NOISE BUDGET
# The loop gain is the N = 16 start's, where the noise was measured. A start
# that never locked set no multiplier, and the budget then takes the gain
# that the trim aims at, so that the lock rows still print beside it.
if {[dict exists $gains cold16]} {
    set noise_gain [dict get $gains cold16]
} else {
    set noise_gain $model::target_gain
    puts "the N = 16 start never locked, so the noise budget takes G = $noise_gain, the gain trim's aim"
}
source [file join $root model noise.tcl]
set zero [expr {log(1 + $model::ki / $model::kp) / (2 * acos(-1) * $ref_period)}]
set report [noise::budget $inputs [dict create gain $noise_gain zero_hz $zero delay_cycles $model::loop_delay \
    step_ps [params::step $fit $lock_trim] fine_step_hz [expr {1e9 * [params::fine_gain $fit $lock_band $lock_fine]}]] \
    [file join $dir noise phase_noise.txt]]
puts $report
if {![regexp -line {^jitter_ps = } $report]} { error "the noise budget printed no jitter_ps" }
puts "noise budget done ([elapsed])"

# BENCH CPU
source [file join $root benches lib cost.tcl]
cost::report
