namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable ref_period 2.5e-9
    variable ref_delay 1.0e-9          ;# first REF edge of a run
    variable ref_edge 20e-12
    variable start 100e-12             ;# the oscillator runs from here
    variable max_step 20e-12
    variable backup_window 0.85e-9     ;# a DIV this far before REF is read in the next conversion
    variable check_first 1e-6          ;# first look at the lock flag in a start
    variable check_interval 0.25e-6    ;# 100 reference cycles
    variable lock_code 42
    variable loop_delay 2.5            ;# sampled REF edge to the FINE change, reference cycles
    variable multiplier_bits 8
}

foreach library {spicerun cosim tdc} {
    source [file join $model::root benches lib $library.tcl]
}
set model::kp [expr {$cosim::kp_reset / 32.0}]
set model::ki [expr {$cosim::ki_reset / 1024.0}]
set model::target_gain $cosim::loop_gain
source [file join $model::root model params.tcl]

# BUILD

# Compiles the DCO and divider into dir and returns the file's name.
proc model::compile {dir} {
    variable root
    set osdi [file join $dir kadra_dco.osdi]
    file delete $osdi
    if {[catch {exec openvaf [file join $root model kadra_dco.va] -o $osdi 2>@1} message]} {
        error "openvaf failed: $message"
    }
    if {![file exists $osdi]} { error "openvaf wrote no $osdi" }
    return [file tail $osdi]
}

# Runs a deck in its own folder, where its logic and its DCO were built.
proc model::run {folder name deck} {
    set saved $::env(SIGNOFF_DIR)
    set ::env(SIGNOFF_DIR) $folder
    try {
        set log [spicerun::run $name $deck]
    } finally {
        set ::env(SIGNOFF_DIR) $saved
    }
    return $log
}

# DECK

# The co-simulated logic with the multiplier's bits added. The wrapper puts
# the multiplier after the status bits, past the nodes that the loop benches
# give the logic, so only the model's instance carries them. d_cosim drops
# an output bit beyond an instance's nodes, with a warning.
proc model::logic {vvp} {
    set text [cosim::netlist $vvp]
    set nodes {}
    for {set bit 9} {$bit >= 0} {incr bit -1} { lappend nodes multiplier$bit }
    set drivers [lmap node $nodes { string cat cosim_out_ $node }]
    set count [regsub -line {^(acosim \[[^]]*\] \[[^]]*)\] cosim_logic$} $text "\\1 [join $drivers]\] cosim_logic" text]
    if {$count != 1} { error "the co-simulation netlist has no single logic instance line" }
    append text "acosim_multiplier \[[join $drivers]\] \[[join $nodes]\] cosim_dac\n"
    return $text
}

proc model::code_source {name node bits} {
    set terms {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend terms "[expr {1 << $bit}]*u(v($name$bit)-{vdd}/2)"
    }
    return "B$node $node 0 V = [join $terms +]\n"
}

# One pwl argument list over integer codes, continued over lines.
proc model::pwl_text {codes values} {
    set pairs {}
    foreach code $codes value $values { lappend pairs "$code, [format %.6g $value]" }
    set text ""
    for {set i 0} {$i < [llength $pairs]} {incr i 8} {
        append text "+ , [join [lrange $pairs $i [expr {$i + 7}]] {, }]\n"
    }
    return $text
}

# The phase-domain loop around the logic. options: vvp, osdi, stop, phase0
# (divided phase at the start), release (reset release), dropout {from to}
# or {}, scale (dict band -> factor on that band's frequencies), vectors.
proc model::deck {set options} {
    variable ref_period
    variable ref_delay
    variable ref_edge
    variable start
    variable max_step
    variable backup_window
    set vdd [spicerun::setting vdd]
    set scale [dict get $options scale]
    set text "kadra phase-domain loop\n.param vdd=$vdd\n"
    append text [logic [dict get $options vvp]]

    # REFERENCE AND RESET
    set high [expr {$ref_period / 2 - $ref_edge}]
    append text "Vref_pulse ref_pulse 0 pulse(0 $vdd $ref_delay $ref_edge $ref_edge $high $ref_period)\n"
    set dropout [dict get $options dropout]
    if {[llength $dropout]} {
        lassign $dropout from to
        append text "Bref ref 0 V = (time < $from || time > $to) ? v(ref_pulse) : 0\n"
    } else {
        append text "Rref ref_pulse ref 1\n"
    }
    set release [dict get $options release]
    append text "Vrst rst_n 0 pwl(0 0 $release 0 [expr {$release + 20e-12}] $vdd)\n"
    append text "Vmux mux_state 0 0\n"

    # CODES
    append text [code_source band bandcode 7]
    append text [code_source fine finecode 9]
    append text [code_source trim trimcode 5]
    append text [code_source divn divncode 5]
    append text [code_source multiplier multipliercode 10]
    append text "Vgate gate 0 pwl(0 0 $start 0 [expr {$start + 1e-12}] $vdd)\n"
    append text "Benable enable 0 V = v(gate) * v(dco_en) / {vdd}\n"

    # DCO
    # Periods in ps at fine 0 and 511 for each band, linear in FINE between.
    set codes {}
    set fast {}
    set slow {}
    set band 0
    foreach row [dict get $set table] {
        set factor [expr {[dict exists $scale $band] ? [dict get $scale $band] : 1.0}]
        lappend codes $band
        lappend fast [expr {1e3 / ([lindex $row 0] * $factor)}]
        lappend slow [expr {1e3 / ([lindex $row 1] * $factor)}]
        incr band
    }
    append text "Bfast fast 0 V = pwl(v(bandcode)\n[pwl_text $codes $fast]+ )\n"
    append text "Bslow slow 0 V = pwl(v(bandcode)\n[pwl_text $codes $slow]+ )\n"
    append text "Bperiod period 0 V = v(fast) + (v(slow) - v(fast)) * v(finecode) / 511\n"
    append text "Ndco period enable dco_phase frequency dco_out kadra_dco_model\n"
    append text ".model kadra_dco_model kadra_dco vdd=$vdd\n"

    # DIVIDER
    append text "Ndivider frequency divncode div_phase div_clk kadra_divider_model\n"
    append text ".model kadra_divider_model kadra_divider vdd=$vdd phase0=[dict get $options phase0]\n"

    # TDC
    # The lag of DIV behind REF is the time since the last REF edge less the
    # time since the last DIV edge, so it holds still from the DIV edge to the
    # next REF edge and the capture at REF falling reads it exactly.
    set period_ps [expr {$ref_period * 1e12}]
    set first [expr {$ref_delay + $ref_edge / 2}]
    set delay [dict get $set divider_delay_ps]
    append text "Bdiv_period div_period 0 V = v(divncode) * 1000 / max(v(frequency), 0.1)\n"
    append text "Blag_raw lag_raw 0 V = $period_ps * ((time - $first) / $ref_period - floor((time - $first) / $ref_period))"
    append text " - (v(div_phase) - floor(v(div_phase))) * v(div_period) + $delay\n"
    append text "Blag lag 0 V = v(lag_raw) < [expr {-$backup_window * 1e12}] ? v(lag_raw) + v(div_period) : v(lag_raw)\n"
    set trim_codes {}
    set speeds {}
    foreach {code step} [dict get $set trims] {
        lappend trim_codes $code
        lappend speeds [expr {1.0 / $step}]
    }
    set order [lsort -integer -indices $trim_codes]
    set trim_codes [lmap i $order { lindex $trim_codes $i }]
    set speeds [lmap i $order { lindex $speeds $i }]
    append text "Bstep step 0 V = 1 / pwl(v(trimcode)\n[pwl_text $trim_codes $speeds]+ )\n"
    set offset [dict get $set tdc_offset_ps]
    if {[llength $dropout]} {
        append text [dropout_drift $set {*}$dropout]
        foreach pair [tdc::arbiters] {
            lassign $pair m i j
            append text "Bq$m q$m 0 V = v(lag) > $offset + $m * v(step) - $j * v(tau2_drift) ? {vdd} : 0\n"
        }
    } else {
        for {set m 0} {$m < 84} {incr m} {
            append text "Bq$m q$m 0 V = v(lag) > $offset + $m * v(step) ? {vdd} : 0\n"
        }
    }

    append text ".options method=trap\n"
    append text ".tran 1p [dict get $options stop] 0 $max_step\n"
    append text ".control\npre_osdi [dict get $options osdi]\nrun\n"
    append text "wrdata model.txt [join [dict get $options vectors]]\n.endc\n.end\n"
    return $text
}

# Change of tau2 in ps over a dropout from from to to: the measured drift
# while the reference is away, then a first-order return with a time
# constant of a sixth of the DLL's settling time once it is back, as in the
# logic bench's macro model.
proc model::dropout_drift {set from to} {
    set rate [expr {[dict get $set dll_dropout_ps_per_us] * 1e6}]
    set constant [expr {[dict get $set dll_settle_ns] * 1e-9 / 6.0}]
    if {$constant <= 0} { error "a dropout needs a positive dll_settle_ns" }
    if {$to <= $from} { error "the dropout ends at $to s, before it starts at $from s" }
    set held [format %.6g [expr {$rate * ($to - $from)}]]
    return "Btau2_drift tau2_drift 0 V = time < $from ? 0 : (time < $to ? [format %.6g $rate] * (time - $from) : $held * exp(-(time - $to) / [format %.6g $constant]))\n"
}

# Divided phase at the oscillator's start that puts DIV lag seconds behind
# every REF edge while the DCO runs at N times the reference.
proc model::phase_for_lag {lag delay} {
    variable ref_period
    variable ref_delay
    variable ref_edge
    variable start
    set first [expr {$ref_delay + $ref_edge / 2}]
    set cycles [expr {($start + 0.5e-12 - ($first + $lag - $delay)) / $ref_period}]
    return [expr {$cycles - floor($cycles)}]
}

# Copy of the set with one band scaled so that fine gives the frequency.
proc model::pin_scale {set band fine frequency} {
    return [dict create $band [expr {$frequency / [params::frequency $set $band $fine]}]]
}

# WAVEFORM READING

proc model::sample {times values at} {
    if {$at < [lindex $times 0] || $at > [lindex $times end]} { error "sample time $at outside the run" }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $at} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

# Time of the first change of a code column after from by more than half a code.
proc model::first_change {times values from} {
    set initial {}
    foreach time $times value $values {
        if {$time < $from} { continue }
        if {$initial eq ""} { set initial $value }
        if {abs($value - $initial) > 0.5} { return $time }
    }
    error "the code never changes after $from s"
}

# Time of the first rise of a logic column through half the supply after from.
proc model::first_rise {times values level {from 0}} {
    set previous {}
    foreach time $times value $values {
        if {$time >= $from && $previous ne "" && $previous < $level && $value >= $level} { return $time }
        set previous $value
    }
    return {}
}

# Lag at each REF edge, read just before the capture at REF falling.
proc model::lags {times lag first count} {
    variable ref_period
    variable ref_delay
    variable ref_edge
    set result {}
    for {set k $first} {$k < $first + $count} {incr k} {
        set edge [expr {$ref_delay + $ref_edge / 2 + $k * $ref_period}]
        lappend result [expr {1e-12 * [sample $times $lag [expr {$edge + $ref_period / 2 - 20e-12}]]}]
    }
    return $result
}

# PHASE-STEP RESPONSE
# Lags of DIV behind REF in seconds at each REF edge from the first that the
# filter acts on. The band's row is scaled so that the start codes give N
# times the reference, as the loop bench's own search makes them, or that
# frequency moved by -offset_ppm where a transistor run started off it.
proc model::phase_step {set band fine trim args} {
    variable ref_period
    variable ref_delay
    variable ref_edge
    variable lock_code
    variable loop_delay
    set options [dict merge {-modulus 16 -lock_code 42 -error 30e-12 -cycles 30 -offset_ppm 0 -multiplier 256 -name step} $args]
    foreach key [dict keys $options] {
        if {$key ni {-modulus -lock_code -error -cycles -offset_ppm -multiplier -name}} { error "unknown option $key" }
    }
    set offset_ppm [dict get $options -offset_ppm]
    if {![string is double -strict $offset_ppm] || abs($offset_ppm) >= 1e5} { error "bad frequency offset '$offset_ppm' ppm" }
    set modulus [dict get $options -modulus]
    set cycles [dict get $options -cycles]
    set folder [file join [spicerun::setting dir] model_[dict get $options -name]]
    file mkdir $folder

    set logic_params [list BAND_RESET $band FINE_RESET $fine DIVN_RESET $modulus TRIM_RESET $trim]
    if {"PRESET_LOCK" in $cosim::parameters} { lappend logic_params PRESET_LOCK 1 MULTIPLIER_RESET [dict get $options -multiplier] }
    set vvp [cosim::build $folder $logic_params]
    set osdi [compile $folder]

    set nominal [expr {1e-12 * ([dict get $set tdc_offset_ps] + [dict get $options -lock_code] * [params::step $set $trim])}]
    set lag [expr {$nominal + [dict get $options -error]}]
    set delay [expr {1e-12 * [dict get $set divider_delay_ps]}]
    # The reset is released with REF already running, a quarter cycle before
    # a capture edge, so that the filter never acts on the reset value of the
    # capture register.
    set settle 4
    set stop [expr {$ref_delay + ($settle + $cycles + 2) * $ref_period}]
    set deck [deck $set [dict create vvp $vvp osdi $osdi stop $stop \
        phase0 [phase_for_lag $lag $delay] release [expr {$ref_delay + 1.25 * $ref_period}] dropout {} \
        scale [pin_scale $set $band $fine [expr {$modulus / $ref_period / 1e9 * (1 + 1e-6 * $offset_ppm)}]] \
        vectors {v(lag) v(finecode)}]]
    run $folder [dict get $options -name] $deck
    lassign [spicerun::read_table [file join $folder model.txt]] times lag_ps finecode

    # The first FINE change comes 2.5 cycles after the edge whose code it acts on.
    set change [first_change $times $finecode $ref_delay]
    set first [expr {int(floor(($change - $loop_delay * $ref_period - $ref_delay) / $ref_period + 0.01))}]
    if {$first < 0 || $first > $settle} { error "FINE first moves at [format %.4g $change] s, no acted-on edge found" }
    return [lags $times $lag_ps $first $cycles]
}

# COLD START AND RELOCK
# The RTL runs its own start-up from reset. Returns a dict: lock (reset
# release to the first lock flag, s, or {} with none), relock (reference
# return to the next lock flag, or {}), cal_fail (1 if raised), and band,
# fine, trim and the gain multiplier (as a factor) at the end of the run.
proc model::cold_start {set args} {
    variable ref_period
    variable ref_delay
    variable multiplier_bits
    set options [dict merge {-modulus 16 -trim {} -stop 6e-6 -dropout {} -name cold} $args]
    foreach key [dict keys $options] {
        if {$key ni {-modulus -trim -stop -dropout -name}} { error "unknown option $key" }
    }
    set folder [file join [spicerun::setting dir] model_[dict get $options -name]]
    file mkdir $folder
    set logic_params [list DIVN_RESET [dict get $options -modulus] PRESET_LOCK 0]
    if {[dict get $options -trim] ne ""} { lappend logic_params TRIM_RESET [dict get $options -trim] }
    set vvp [cosim::build $folder $logic_params]
    set osdi [compile $folder]
    set release [expr {$ref_delay + 1.25 * $ref_period}]
    set dropout {}
    if {[dict get $options -dropout] ne ""} {
        # Whole cycles from a REF low phase, so no edge is cut.
        lassign [dict get $options -dropout] from length
        set cycle [expr {ceil(($from - $ref_delay) / $ref_period)}]
        set from [expr {$ref_delay + ($cycle + 0.75) * $ref_period}]
        set dropout [list $from [expr {$from + $length}]]
    }
    set stop [dict get $options -stop]
    set deck [deck $set [dict create vvp $vvp osdi $osdi stop $stop phase0 0 release $release \
        dropout $dropout scale {} vectors {v(locked) v(cal_fail) v(bandcode) v(finecode) v(trimcode) v(multipliercode)}]]
    # Output every 0.5 ns is enough for flags read in microseconds.
    set deck [string map [list ".tran 1p $stop" ".options interp\n.tran 0.5n $stop"] $deck]
    set vdd [spicerun::setting vdd]
    set level [expr {$vdd / 2}]
    set after [expr {[llength $dropout] ? [lindex $dropout 1] : $release}]
    set count [regsub "\nrun\n" $deck "\n[lock_control $stop $after $level]" deck]
    if {$count != 1} { error "the start's deck has no single run line" }
    run $folder [dict get $options -name] $deck
    lassign [spicerun::read_table [file join $folder model.txt]] times locked cal_fail band fine trim multiplier
    set result [dict create release $release lock {} relock {} cal_fail [expr {[tcl::mathfunc::max {*}$cal_fail] > $level}] \
        band [expr {round([lindex $band end])}] fine [expr {round([lindex $fine end])}] trim [expr {round([lindex $trim end])}] \
        multiplier [expr {round([lindex $multiplier end]) / double(1 << $multiplier_bits)}]]
    set first [first_rise $times $locked $level $release]
    if {$first ne ""} { dict set result lock [expr {$first - $release}] }
    if {[llength $dropout]} {
        set back [lindex $dropout 1]
        set again [first_rise $times $locked $level $back]
        if {$again ne ""} { dict set result relock [expr {$again - $back}] }
        dict set result dropout $dropout
    }
    return $result
}

# Control lines that end a start once its lock flag has stayed up over a
# whole check interval that begins at or after the time after (the end of a
# dropout, where there is one). In every start so far band, trim and the lock
# flag stayed put after the lock and FINE moved by a few codes, so the rest
# of the run bought nothing. A start that never locks runs to stop. Each
# check deletes the last breakpoint, which would otherwise stop the resumed
# run again at once.
proc model::lock_control {stop after level} {
    variable check_first
    variable check_interval
    set checks {}
    for {set n 0} {$check_first + $n * $check_interval < $stop - 1e-12} {incr n} {
        lappend checks [expr {$check_first + $n * $check_interval}]
    }
    lappend checks {}
    set text "let done = 0\n"
    set previous {}
    set index 0
    foreach check $checks {
        if {$index} { append text "if done = 0\ndelete all\n" }
        if {$check ne ""} { append text "stop when time > [format %.6e $check]\n" }
        append text [expr {$index ? "resume" : "run"}] \n
        if {$check ne "" && $previous ne "" && $previous >= $after - 1e-12} {
            append text "let low = vecmin(v(locked) + 10 * (time lt [format %.6e $previous]))\n"
            append text "if low gt $level\nlet done = 1\nend\n"
        }
        if {$index} { append text "end\n" }
        set previous $check
        incr index
    }
    return $text
}

# Lines that a start prints: lock_us and, after a dropout, relock_us. A
# flag that never comes is printed as the time the run left for it, a lower
# bound, and said so, so that the row fails on a figure.
proc model::start_figures {name stop result} {
    set lines {}
    if {[dict get $result cal_fail]} { lappend lines "$name raised cal_fail" }
    set release [dict get $result release]
    if {[dict get $result lock] eq ""} {
        lappend lines "$name: no lock flag in the run, lock_us below is the time from the reset release to its end, a lower bound"
        lappend lines "lock_us = [format %.3f [expr {1e6 * ($stop - $release)}]]"
    } else {
        lappend lines "lock_us = [format %.3f [expr {1e6 * [dict get $result lock]}]]"
    }
    if {[dict exists $result dropout]} {
        set back [lindex [dict get $result dropout] 1]
        if {[dict get $result relock] eq ""} {
            lappend lines "$name: no lock flag after the dropout, relock_us below is the time from the reference return to the end of the run, a lower bound"
            lappend lines "relock_us = [format %.3f [expr {1e6 * ($stop - $back)}]]"
        } else {
            lappend lines "relock_us = [format %.3f [expr {1e6 * [dict get $result relock]}]]"
        }
    }
    return $lines
}

# LINEAR LOOP

# Lag change a cycle per TDC code at a multiplier of one, per unit of K_P:
# N times the DIV period's share of a fine step, over the TDC step.
proc model::code_gain {set band fine trim modulus} {
    lassign [lindex [dict get $set table] $band] high low
    set slope [expr {(1.0 / $low - 1.0 / $high) / 511.0 * 1e-9}]
    return [expr {$modulus * $slope / ([params::step $set $trim] * 1e-12)}]
}

# The multiplier that the gain trim sets for G, in the RTL's format.
proc model::multiplier {gain_unity} {
    variable target_gain
    variable multiplier_bits
    if {$gain_unity <= 0} { error "loop gain must be positive" }
    set scale [expr {1 << $multiplier_bits}]
    set code [expr {round($scale * $target_gain / $gain_unity)}]
    if {$code < 1 || $code > 1023} { error "multiplier code $code out of range" }
    return [expr {$code / double($scale)}]
}

# Share of a DIV period after the FINE change at REF falling.
proc model::split {lag} {
    variable ref_period
    return [expr {0.5 + $lag / $ref_period}]
}

# Closed-loop response |H| at frequency f (Hz) for gain g (lag change a cycle
# per code, multiplier included), the PI ratio and the split a. The code of
# edge k reaches FINE at the REF falling edge inside DIV period k + 2, so the
# open loop is g (K_P + K_I z / (z - 1)) (a z^-2 + (1 - a) z^-3) / (z - 1).
proc model::response {g kp ki a f} {
    variable ref_period
    set theta [expr {2 * acos(-1) * $f * $ref_period}]
    # z^-2 and z^-3
    set c2 [expr {cos(2 * $theta)}]; set s2 [expr {-sin(2 * $theta)}]
    set c3 [expr {cos(3 * $theta)}]; set s3 [expr {-sin(3 * $theta)}]
    # 1 / (z - 1) and z / (z - 1)
    set dr [expr {cos($theta) - 1}]; set di [expr {sin($theta)}]
    set den [expr {$dr * $dr + $di * $di}]
    set ir [expr {$dr / $den}]; set ii [expr {-$di / $den}]
    set zr [expr {cos($theta) * $ir - sin($theta) * $ii}]
    set zi [expr {cos($theta) * $ii + sin($theta) * $ir}]
    # PI, delay and phase accumulation
    set pr [expr {$kp + $ki * $zr}]; set pi [expr {$ki * $zi}]
    set b [expr {1 - $a}]
    set qr [expr {$a * $c2 + $b * $c3}]; set qi [expr {$a * $s2 + $b * $s3}]
    set xr [expr {$pr * $qr - $pi * $qi}]; set xi [expr {$pr * $qi + $pi * $qr}]
    set lr [expr {$g * ($xr * $ir - $xi * $ii)}]; set li [expr {$g * ($xr * $ii + $xi * $ir)}]
    set nr [expr {1 + $lr}]; set ni $li
    return [expr {hypot($lr, $li) / hypot($nr, $ni)}]
}

# -3 dB bandwidth in Hz and peaking in dB of the closed loop.
proc model::bandwidth {g kp ki a} {
    variable ref_period
    set nyquist [expr {0.5 / $ref_period}]
    set peak 0.0
    set corner {}
    for {set f 1e5} {$f < $nyquist} {set f [expr {$f * 1.002}]} {
        set magnitude [response $g $kp $ki $a $f]
        set peak [expr {max($peak, $magnitude)}]
        if {$corner eq "" && $magnitude < sqrt(0.5)} { set corner $f }
    }
    if {$corner eq ""} { error "the closed loop stays above -3 dB up to the Nyquist frequency" }
    return [list $corner [expr {20 * log10($peak)}]]
}

# Lag errors of the linear loop from an initial error, one a cycle, with the
# FINE change split at REF falling as in the RTL: DIV period k runs on the
# change of edge k - 3 until REF falling and on that of edge k - 2 after it.
proc model::linear_step {g kp ki a initial cycles} {
    set errors [list $initial]
    set changes {0.0 0.0 0.0}
    set sum 0.0
    set b [expr {1 - $a}]
    for {set k 0} {$k < $cycles - 1} {incr k} {
        set code [lindex $errors end]
        set sum [expr {$sum + $code}]
        lappend changes [expr {-$g * ($kp * $code + $ki * $sum)}]
        set next [expr {$code + $a * [lindex $changes end-2] + $b * [lindex $changes end-3]}]
        lappend errors $next
    }
    return $errors
}

# Lags in seconds of the discrete loop with the TDC's thresholds and the
# RTL's arithmetic, from lag0 at the first acted-on edge. The band is pinned
# as in phase_step, and FINE changes at REF falling inside each DIV period.
proc model::quantized_step {set band fine trim modulus multiplier lag0 cycles} {
    variable ref_period
    variable lock_code
    variable kp
    variable ki
    set kp_scaled [expr {round($kp * 1024 * $multiplier)}]
    set ki_scaled [expr {round($ki * 1024 * $multiplier)}]
    set step [expr {1e-12 * [params::step $set $trim]}]
    set offset [expr {1e-12 * [dict get $set tdc_offset_ps]}]
    lassign [lindex [dict get $set table] $band] high low
    set slope [expr {(1.0 / $low - 1.0 / $high) / 511.0 * 1e-9}]
    set pinned [expr {$ref_period / $modulus}]
    set integrator [expr {$fine * 1024}]
    set codes [list $fine $fine $fine]
    set lags [list $lag0]
    for {set k 0} {$k < $cycles - 1} {incr k} {
        set lag [lindex $lags end]
        set count [expr {min(84, max(0, int(floor(($lag - $offset) / $step)) + 1))}]
        set error [expr {$count - $lock_code}]
        set integrator [expr {min(511 * 1024, max(0, $integrator - $error * $ki_scaled))}]
        set value [expr {$integrator - $error * $kp_scaled}]
        lappend codes [expr {min(511, max(0, ($value + 512) >> 10))}]

        # N DCO periods from this DIV edge, the code of three conversions back
        # giving way at REF falling to the code of two back
        set before [expr {$pinned + $slope * ([lindex $codes end-3] - $fine)}]
        set after [expr {$pinned + $slope * ([lindex $codes end-2] - $fine)}]
        set head [expr {$ref_period / 2 - $lag}]
        set tail [expr {($modulus - $head / $before) * $after}]
        lappend lags [expr {$tail - $ref_period / 2}]
    }
    return $lags
}

# Largest difference of two responses over the common cycles, as a share of
# the first response's initial value.
proc model::largest_difference {first second} {
    if {![llength $first] || [llength $first] != [llength $second]} { error "responses differ in length" }
    set initial [lindex $first 0]
    if {$initial == 0} { error "the initial error is zero" }
    set worst 0.0
    foreach x $first y $second {
        set worst [expr {max($worst, abs($x - $y))}]
    }
    return [expr {double($worst) / abs($initial)}]
}
