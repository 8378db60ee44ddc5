namespace eval tdc {
    variable ref_period 2.5e-9
    variable ref_delay 50e-12          ;# first REF edge
    variable div_lag 115e-12           ;# DIV after REF, near code 42
    variable edge 20e-12
    variable source_resistance 2k
    variable step_target 2.75e-12
    variable lock_code 42
    variable pump_current 400e-6       ;# nominal, sets only the search's path
    variable lock_tolerance 1e-4       ;# V, about 0.1 ps of 9 tau2
    variable workers 1                 ;# ngspice runs at once, TDC_WORKERS to raise it
    variable loop_step 1.9e-12         ;# maximum step on the DLL's own deck
    variable dropout_shunt 1e14        ;# rshunt of the dropout deck
    variable dropout_step 2e-9         ;# maximum step with the reference stopped
    variable library [file normalize [info script]]
    variable searches [dict create]    ;# closed-loop deck searches by name
    variable costs [dict create]       ;# runs, points and CPU seconds by part
    variable chains [dict create]      ;# running chains and their priorities
    variable waiting {}
    variable failures {}
    variable sequence 0
}
namespace eval tdc::chain {}
source [file join [file dirname $tdc::library] kadra.tcl]
if {[info exists ::env(TDC_WORKERS)]} { set tdc::workers $::env(TDC_WORKERS) }

# ARBITER MAP

# Returns {m i j} for the 84 arbiters, latch (i, j) at 9i - 8j = m.
proc tdc::arbiters {} {
    set pairs {}
    for {set m 0} {$m < 84} {incr m} {
        set found 0
        for {set i 0} {$i <= 16 && !$found} {incr i} {
            if {(9 * $i - $m) % 8} { continue }
            set j [expr {(9 * $i - $m) / 8}]
            if {$j >= 0 && $j <= 8} {
                lappend pairs [list $m $i $j]
                set found 1
            }
        }
        if {!$found} { error "no arbiter for threshold $m" }
    }
    return $pairs
}

# WAVEFORM MEASUREMENTS

# Time of the first crossing of level in the given direction (rise or fall)
# after time after, by linear interpolation.
proc tdc::crossing {times values level direction {after -1}} {
    if {$direction ni {rise fall}} { error "direction must be rise or fall, not $direction" }
    if {[llength $times] != [llength $values]} { error "times and values differ in length" }
    if {[llength $times] < 2} { error "too few points for a crossing" }
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {$t < $t0} { error "time runs backwards at $t" }
        if {$t > $after} {
            set up [expr {$v0 < $level && $v >= $level}]
            set down [expr {$v0 > $level && $v <= $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                return [expr {$t0 + ($level - $v0) / double($v - $v0) * ($t - $t0)}]
            }
        }
        set t0 $t
        set v0 $v
    }
    error "no $direction crossing of $level after $after"
}

# Integral of values over times from start to stop (trapezoids, clipped).
proc tdc::integral {times values start stop} {
    if {$stop <= $start} { error "empty integration window" }
    if {[lindex $times 0] > $start || [lindex $times end] < $stop} {
        error "integration window $start to $stop is outside the waveform"
    }
    set sum 0.0
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set a [expr {max($t0, $start)}]
        set b [expr {min($t, $stop)}]
        if {$b > $a && $t > $t0} {
            set va [expr {$v0 + ($v - $v0) * ($a - $t0) / ($t - $t0)}]
            set vb [expr {$v0 + ($v - $v0) * ($b - $t0) / ($t - $t0)}]
            set sum [expr {$sum + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        set t0 $t
        set v0 $v
    }
    return $sum
}

# THRESHOLDS AND LINEARITY

# Thresholds from tap arrival times. xtimes are X0..X16 after REF, ytimes are
# Y0..Y8 (or more) after DIV, offsets has one entry per arbiter: the Y-minus-X
# input skew at which that arbiter balances. Arbiter m fires while DIV lags
# REF by more than its threshold.
proc tdc::thresholds {xtimes ytimes offsets} {
    if {[llength $xtimes] < 17} { error "need 17 X tap times, got [llength $xtimes]" }
    if {[llength $ytimes] < 9} { error "need 9 Y tap times, got [llength $ytimes]" }
    if {[llength $offsets] != 84} { error "need 84 offsets, got [llength $offsets]" }
    set result {}
    foreach pair [arbiters] offset $offsets {
        lassign $pair m i j
        lappend result [expr {[lindex $xtimes $i] - [lindex $ytimes $j] + $offset}]
    }
    return $result
}

# Step, range and INL against the least-squares line through the thresholds.
# The INL is in units of the fitted step, worst magnitude with its sign.
proc tdc::linearity {thresholds} {
    set n [llength $thresholds]
    if {$n < 3} { error "need at least 3 thresholds, got $n" }
    foreach value $thresholds {
        if {![string is double -strict $value]} { error "threshold is not a number: $value" }
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    set m 0
    foreach y $thresholds {
        set sx [expr {$sx + $m}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $m * $m}]
        set sxy [expr {$sxy + $m * $y}]
        incr m
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set intercept [expr {($sy - $slope * $sx) / $n}]
    if {$slope <= 0} { error "thresholds do not rise with the code" }
    set worst 0.0
    set worst_code 0
    set m 0
    foreach y $thresholds {
        set inl [expr {($y - $intercept - $slope * $m) / $slope}]
        if {abs($inl) > abs($worst)} {
            set worst $inl
            set worst_code $m
        }
        incr m
    }
    set range [expr {[lindex $thresholds end] - [lindex $thresholds 0]}]
    return [dict create step [expr {$range / ($n - 1)}] range $range \
        fit_step $slope inl $worst inl_code $worst_code]
}

# Rising-edge ratio error 8 tau1 - 9 tau2 from tap times X0..X8 and Y0..Y9.
proc tdc::ratio_error {xtimes ytimes} {
    if {[llength $xtimes] < 9 || [llength $ytimes] < 10} { error "need X0..X8 and Y0..Y9" }
    return [expr {([lindex $xtimes 8] - [lindex $xtimes 0]) - ([lindex $ytimes 9] - [lindex $ytimes 0])}]
}

# SEARCHES

# Secant search for a zero of the command's result, kept inside any bracket
# found (Illinois rule). The command is called with one voltage. Returns
# {x evaluations}, evaluations being a list of {x f}.
proc tdc::find_zero {command x0 x1 tolerance limit {low -inf} {high inf}} {
    set f0 [{*}$command $x0]
    set f1 [{*}$command $x1]
    set evaluations [list [list $x0 $f0] [list $x1 $f1]]
    set bracket {}
    if {$f0 * $f1 <= 0} { set bracket [list $x0 $f0 $x1 $f1] }
    while 1 {
        if {$f1 == $f0} { error "flat function at $x0 and $x1" }
        set x2 [expr {$x1 - $f1 * ($x1 - $x0) / ($f1 - $f0)}]
        if {[llength $bracket]} {
            lassign $bracket a fa b fb
            set lo [expr {min($a, $b)}]
            set hi [expr {max($a, $b)}]
            if {$x2 <= $lo || $x2 >= $hi} {
                set x2 [expr {$a - $fa * ($b - $a) / ($fb - $fa)}]
            }
        }
        set x2 [expr {min(max($x2, $low), $high)}]
        if {abs($x2 - $x1) < $tolerance} {
            return [list $x2 $evaluations]
        }
        if {[llength $evaluations] >= $limit} {
            error "no zero within $limit evaluations: $evaluations"
        }
        set f2 [{*}$command $x2]
        lappend evaluations [list $x2 $f2]
        if {[llength $bracket]} {
            lassign $bracket a fa b fb
            if {$f2 * $fb <= 0} {
                set bracket [list $b $fb $x2 $f2]
            } else {
                set bracket [list $a [expr {$fa / 2.0}] $x2 $f2]
            }
        } elseif {$f2 * $f1 <= 0} {
            set bracket [list $x1 $f1 $x2 $f2]
        }
        set x0 $x1; set f0 $f1
        set x1 $x2; set f1 $f2
    }
}

# Largest code in 0..top whose value from the command is at least target, for
# a command falling with the code, then the nearer of it and the next code.
# Returns {code value}. With how = interpolate each next code is taken where
# the line through the bracket's ends in 1/value meets 1/target, since tau1
# falls nearly as the inverse of the trim DAC's current, and the values must
# be positive. Otherwise the bracket is halved.
proc tdc::search_code {command target top {how bisect}} {
    if {$how ni {bisect interpolate}} { error "no search $how" }
    set low 0
    set high $top
    set values [dict create]
    foreach code [list $low $high] { dict set values $code [positive_value $how $code [{*}$command $code]] }
    if {[dict get $values $low] <= [dict get $values $high]} { error "the value does not fall with the code" }
    if {[dict get $values $low] < $target} { return [list $low [dict get $values $low]] }
    if {[dict get $values $high] >= $target} { return [list $high [dict get $values $high]] }
    while {$high - $low > 1} {
        if {$how eq "interpolate"} {
            # The bank's load, and so the delay, falls nearly linearly with the code.
            set slow [dict get $values $low]
            set fast [dict get $values $high]
            set next [expr {$low + int(round(($high - $low) * ($slow - $target) / ($slow - $fast)))}]
            set next [expr {min(max($next, $low + 1), $high - 1)}]
        } else {
            set next [expr {($low + $high) / 2}]
        }
        set value [positive_value $how $next [{*}$command $next]]
        dict set values $next $value
        if {$value >= $target} { set low $next } else { set high $next }
    }
    set below [dict get $values $low]
    set above [dict get $values $high]
    if {abs($below - $target) <= abs($above - $target)} { return [list $low $below] }
    return [list $high $above]
}

proc tdc::positive_value {how code value} {
    if {$how eq "interpolate" && (![string is double -strict $value] || $value <= 0)} {
        error "value at code $code is not positive: $value"
    }
    return $value
}

proc tdc::interpolate_code {command target top} {
    return [search_code $command $target $top interpolate]
}

# DECKS

proc tdc::trim_sources {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} { error "trim code must be 0 to 31, not $code" }
    set text ""
    foreach bit {4 3 2 1 0} {
        set level [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]
        append text "Vtrim$bit trim$bit 0 $level\n"
    }
    return $text
}

proc tdc::clock_source {name node delay} {
    variable ref_period
    variable edge
    variable source_resistance
    set high [expr {$ref_period / 2 - $edge}]
    return "V$name ${node}_source 0 pulse(0 {vdd} $delay $edge $edge $high $ref_period)\nR$name ${node}_source $node $source_resistance\n"
}

# Analysis options. rshunt (1 GOhm from every node to ground) keeps the
# operating point solvable at the cold corner, where nodes between two off
# devices have almost no leakage. 1e10 still failed there on the whole TDC.
# With source_stepping the operating point skips gmin stepping. On the whole
# TDC both kinds of gmin stepping fail at every corner before source stepping
# succeeds, which costs about 40 s a deck, and source stepping alone gives the
# same operating point to 5 uV at tt, ss and ff.
# Gmin stepping fails on every TDC deck and costs five times the transient of
# a line deck before source stepping solves it, so the decks start there.
# Source stepping alone failed on some whole-TDC and line decks, which then
# solve with the whole ladder, so tdc::solve runs a failed deck once more
# with gmin stepping.
proc tdc::options {{shunt 1e9}} {
    return ".option method=trap rshunt=$shunt gminsteps=0\n"
}

proc tdc::solve {name deck} {
    if {![catch {spicerun::run $name $deck} log]} { return $log }
    set quick [string first " gminsteps=0\n" $deck]
    if {$quick < 0} { error $log }
    set dir [spicerun::setting dir]
    file rename -force [file join $dir $name.log] [file join $dir ${name}_source_stepping.log]
    return [spicerun::run $name [string replace $deck $quick [expr {$quick + 11}] ""]]
}

proc tdc::q_list {} {
    set names {}
    for {set m 0} {$m < 84} {incr m} { lappend names q$m }
    return $names
}

# The TDC with its bias block, flop-input loads on every output and the DLL
# control forced to vctrl. State of the input latches and the detector is set
# by .ic, since each is a latch with no reset at the operating point.
proc tdc::conversion_deck {preamble trim vctrl stop} {
    variable ref_delay
    variable div_lag
    set text "tdc conversion\n$preamble[options]"
    append text "Vdd vdd 0 {vdd}\n"
    append text [clock_source ref ref $ref_delay]
    append text [clock_source div div [expr {$ref_delay + $div_lag}]]
    append text [trim_sources $trim]
    append text "Vdll_en dll_en 0 {vdd}\n"
    append text "Vforce vctrl 0 $vctrl\n"
    append text "Vdd_bias vdd_bias 0 {vdd}\nVdd_load vdd_load 0 {vdd}\n"
    append text "Xbias vbiasn vbiasp vdd_bias 0 bias\n"
    set ports "ref div dll_en trim4 trim3 trim2 trim1 trim0 [join [q_list]] vctrl vdd 0 vbiasn"
    append text "Xtdc $ports tdc\n"
    foreach q [q_list] {
        append text "Nload_p_$q ${q}_flop $q vdd_load vdd_load pmos_lvt nfin=1\n"
        append text "Nload_n_$q ${q}_flop $q 0 0 nmos_lvt nfin=1\n"
        append text "Cwire_$q $q 0 {cwire}\n"
    }
    append text [initial_state xtdc]
    append text ".tran 1p $stop\n"
    set vectors {v(ref) v(div) i(Vforce) v(xtdc.upb) v(xtdc.dn)}
    for {set i 0} {$i <= 16} {incr i} { lappend vectors v(xtdc.x$i) }
    for {set j 0} {$j <= 9} {incr j} { lappend vectors v(xtdc.y$j) }
    foreach q [q_list] { lappend vectors v($q) }
    lappend vectors i(Vdd) i(Vdd_bias) v(xtdc.rstb) v(xtdc.setb)
    append text ".control\nrun\nwrdata conversion.txt [join $vectors]\n.endc\n.end\n"
    return $text
}

# .ic lines that clear the input latches and the detector of a tdc instance.
proc tdc::initial_state {instance} {
    set text ".ic"
    foreach node {xlatch_a.qa xlatch_b.qa xdetector.up xdetector.down} {
        append text " v($instance.$node)=0"
    }
    return "$text\n"
}

# One cycle with the DLL control forced. Returns a dict: the net pump charge
# into vctrl over the falling-edge comparison, the tap times after their own
# clock edge (rising and falling), and the outputs at the REF falling edge.
proc tdc::evaluate {preamble trim vctrl name} {
    variable ref_delay
    variable ref_period
    set stop [expr {$ref_delay + 0.92 * $ref_period}]
    for {set attempt 0} {$attempt < 2} {incr attempt} {
        set folder [run_deck $name [conversion_deck $preamble $trim $vctrl $stop]]
        set table [spicerun::read_table [file join $folder conversion.txt]]
        set result [read_conversion $table]
        if {[dict get $result settled]} { return $result }
        # The slow end of line Y can leave the detector busy past the stop time.
        set stop [expr {$stop + 0.5 * $ref_period}]
    }
    error "detector still active at $stop s with vctrl = $vctrl"
}

# Deck of count conversions in a row, run until just after the REF edge that
# follows the last, so that the last reset window meets a next edge too.
proc tdc::conversions_deck {preamble trim vctrl count} {
    variable ref_delay
    variable ref_period
    return [conversion_deck $preamble $trim $vctrl [expr {$ref_delay + $count * $ref_period + 50e-12}]]
}

# Every conversion of a conversions_deck run, one dict each as from evaluate
# with the end of its reset window, and the REF edges, as {results edges}.
proc tdc::read_conversions {path count} {
    set table [spicerun::read_table $path]
    set times [lindex $table 0]
    lassign [lrange $table end-1 end] rstb setb
    set mid [expr {[spicerun::setting vdd] / 2.0}]
    set edges [rising_edges $times [lindex $table 1] $mid]
    set results {}
    for {set cycle 1} {$cycle <= $count} {incr cycle} {
        set result [read_conversion $table $cycle]
        if {![dict get $result settled]} { error "detector still active at the end of conversion $cycle" }
        if {![dict exists $result reset_end]} {
            reset_end $times $rstb $setb [lindex [dict get $result fall_x] 16] [lindex [dict get $result fall_y] 9] $mid [lindex $edges $cycle-1]
        }
        lappend results $result
    }
    return [list $results $edges]
}

proc tdc::read_conversion {table {cycle 1}} {
    set times [lindex $table 0]
    set vdd [spicerun::setting vdd]
    set mid [expr {$vdd / 2.0}]
    lassign [lrange $table 1 5] ref div force upb dn
    set ref_rises [rising_edges $times $ref $mid]
    if {[llength $ref_rises] < $cycle} { error "no REF edge for conversion $cycle" }
    set ref_rise [lindex $ref_rises $cycle-1]
    set next_rise [lindex $ref_rises $cycle]
    set stop [expr {$next_rise eq "" ? [lindex $times end] : $next_rise}]
    set ref_fall [crossing $times $ref $mid fall $ref_rise]
    set div_rise [crossing $times $div $mid rise $ref_rise]
    set rise_x {}; set rise_y {}; set fall_x {}; set fall_y {}
    set column 6
    for {set i 0} {$i <= 16} {incr i} {
        set wave [lindex $table $column]
        set up [crossing $times $wave $mid rise $ref_rise]
        lappend rise_x [expr {$up - $ref_rise}]
        lappend fall_x [crossing $times $wave $mid fall $up]
        incr column
    }
    for {set j 0} {$j <= 9} {incr j} {
        set wave [lindex $table $column]
        set up [crossing $times $wave $mid rise $ref_rise]
        lappend rise_y [expr {$up - $div_rise}]
        lappend fall_y [crossing $times $wave $mid fall $up]
        incr column
    }
    set code {}
    foreach q [q_list] {
        set wave [lindex $table $column]
        lappend code [expr {[sample $times $wave $ref_fall] > $mid}]
        incr column
    }
    lassign [lrange $table $column end] supply bias_supply rstb setb
    set start [expr {$ref_rise - [lindex $ref_rises 0]}]
    set power [cycle_power $times $supply $vdd $start]
    set bias_power [cycle_power $times $bias_supply $vdd $start]

    # Net charge into vctrl over one period, from before the first falling tap.
    set window [expr {[lindex $fall_x 0] - 50e-12}]
    set charge [period_charge $times $force $window $stop]
    set busy [expr {[sample $times $upb $stop] < $mid || [sample $times $dn $stop] > $mid}]
    set late [expr {max([lindex $fall_x 8], [lindex $fall_y 9]) > $stop - 60e-12}]
    set result [dict create charge $charge rise_x $rise_x rise_y $rise_y \
        fall_x $fall_x fall_y $fall_y code $code lag [expr {$div_rise - $ref_rise}] \
        power $power bias_power $bias_power \
        settled [expr {!$busy && !$late}]]
    # A single conversion can stop before its reset window ends, so only
    # read_conversions insists on the end.
    if {$rstb ne "" && ![catch {reset_end $times $rstb $setb [lindex $fall_x 16] [lindex $fall_y 9] $mid $ref_rise} end]} {
        dict set result reset_end $end
    }
    return $result
}

# Charge of a current over one reference period from start: the integral up
# to stop, where the run ends, and for the rest of the period the mean
# current over the quiet stretch of length quiet before start. Leakage into
# vctrl flows all period long, so a window that held only the pump pulses
# would miss it, and at ss a leakage of 18 nA once moved the closed loop's
# lock by 2 ps from such a search. The mean is taken because the current
# into a forced source rings from point to point after each pump pulse.
proc tdc::period_charge {times current start stop {quiet 0.5e-9}} {
    variable ref_period
    if {$stop - $start > $ref_period} { error "window $start to $stop is longer than a period" }
    foreach value $current {
        if {![string is double -strict $value]} { error "not a number: $value" }
    }
    set charge [integral $times $current $start $stop]
    set leakage [expr {[integral $times $current [expr {$start - $quiet}] $start] / $quiet}]
    return [expr {$charge + $leakage * ($ref_period - ($stop - $start))}]
}

# Times of every rising crossing of level.
proc tdc::rising_edges {times values level} {
    if {[llength $times] != [llength $values]} { error "times and values differ in length" }
    set edges {}
    set previous [lindex $values 0]
    set t0 [lindex $times 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {$previous < $level && $v >= $level} {
            lappend edges [expr {$t0 + ($level - $previous) / double($v - $previous) * ($t - $t0)}]
        }
        set t0 $t
        set previous $v
    }
    return $edges
}

# RESET WINDOW

# End of a conversion's reset: the later of the input latches' reset (rstb
# low, then high again), the backup set (setb low, then high again) and the
# falling edge of each line's last tap, all after the REF edge at start.
proc tdc::reset_end {times rstb setb x_last y_last level start} {
    set ends [list $x_last $y_last]
    foreach {name wave} [list rstb $rstb setb $setb] {
        if {[catch {
            set low [crossing $times $wave $level fall $start]
            lappend ends [crossing $times $wave $level rise $low]
        } message]} {
            error "$name does not fall and rise again after $start: $message"
        }
    }
    foreach value $ends {
        if {![string is double -strict $value]} { error "reset end is not a time: $value" }
    }
    return [tcl::mathfunc::max {*}$ends]
}

# Worst margin from the reset ends to the REF edges that follow them, as
# {margin cycle}. Each end pairs with the first edge after it; an end with no
# later edge is left out, but at least one pair must exist.
proc tdc::reset_margin {ends edges} {
    set worst {}
    set cycle 0
    foreach end $ends {
        incr cycle
        foreach value [list $end {*}$edges] {
            if {![string is double -strict $value]} { error "not a time: $value" }
        }
        foreach edge $edges {
            if {$edge > $end} {
                set margin [expr {$edge - $end}]
                if {$worst eq "" || $margin < [lindex $worst 0]} { set worst [list $margin $cycle] }
                break
            }
        }
    }
    if {$worst eq ""} { error "no REF edge after any reset end" }
    return $worst
}

# Mean power over one reference period from start for a source current, the
# simulation being shorter than the period only by quiet time after the last
# edge, which is counted at the final current.
proc tdc::cycle_power {times current vdd {start 0}} {
    variable ref_period
    set start [expr {max($start, [lindex $times 0])}]
    set end [expr {min([lindex $times end], $start + $ref_period)}]
    set charge [integral $times $current $start $end]
    set charge [expr {$charge + [sample $times $current $end] * ($start + $ref_period - $end)}]
    return [expr {-$vdd * $charge / $ref_period}]
}

proc tdc::sample {times values at} {
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    if {$at < $t0 || $at > [lindex $times end]} { error "sample time $at outside the waveform" }
    foreach t $times v $values {
        if {$t >= $at} {
            if {$t == $t0} { return $v }
            return [expr {$v0 + ($v - $v0) * ($at - $t0) / ($t - $t0)}]
        }
        set t0 $t
        set v0 $v
    }
    return [lindex $values end]
}

# DLL LOCK POINT

# Lock-point search on the forced control voltage. The lock point is where the
# pump's net charge per cycle is zero, so the detector's and the pump's own
# offsets count. The search runs on the speed of line Y against the speed that
# would zero the charge, 1/D - 1/(D - Q/I), with D = 9 tau2 on falling edges
# and I the nominal pump current, because that is nearly linear in vctrl while
# the charge itself is not. It is zero exactly where the charge is.
# Returns a dict with vctrl, the evaluations {vctrl charge} and the last
# evaluation's measurements.
proc tdc::dll_lock_search {preamble trim {start 0.40} {second {}} {limit 6} {tag lock}} {
    variable lock_tolerance
    variable last_evaluation
    variable evaluation_count 0
    variable charges {}
    set vdd [spicerun::setting vdd]
    if {$second eq ""} { set second [expr {$start + 0.01}] }
    set command [list tdc::lock_error $preamble $trim $tag]
    lassign [find_zero $command $start $second $lock_tolerance $limit 0.0 $vdd] vctrl
    return [dict create vctrl $vctrl evaluations $charges last $last_evaluation]
}

proc tdc::lock_error {preamble trim tag vctrl} {
    variable last_evaluation
    variable evaluation_count
    variable charges
    variable pump_current
    set result [evaluate $preamble $trim $vctrl ${tag}_[incr evaluation_count]]
    dict set result vctrl $vctrl
    set last_evaluation $result
    set charge [dict get $result charge]
    lappend charges [list $vctrl $charge]
    set fall_y [dict get $result fall_y]
    return [speed_error [expr {[lindex $fall_y 9] - [lindex $fall_y 0]}] $charge $pump_current]
}

# 1/D - 1/(D - Q/I): positive while line Y is faster than the speed that would
# zero the charge Q. Fails where that speed is not a delay.
proc tdc::speed_error {delay charge current} {
    set target [expr {$delay - $charge / $current}]
    if {$delay <= 0 || $target <= 0} { error "no line Y delay matches a charge of $charge C" }
    return [expr {1.0 / $delay - 1.0 / $target}]
}

# The control voltage at lock for a trim code, for benches that preset vctrl.
proc tdc::dll_lock_point {preamble trim {start 0.40}} {
    return [dict get [dll_lock_search $preamble $trim $start] vctrl]
}

# DLL CLOSED LOOP

# The DLL's own loop on transistors: both line drivers, line X to tap 9 and
# line Y to its end stage, every tap with its ten latch inputs as dummies, the
# detector, the pump with its capacitor, the line Y bias, the trim DAC and the
# bias block. Sources at the line inputs take the place of the input latches,
# with the set and reset times of the assembled TDC, so both lines start their
# falling edges together. The rest of the TDC only loads taps that are not
# here. start is fast (dll_en low at the operating point, which holds vctrl at
# the fast end, and high from en_time) or slow (vctrl starts at 0 V, dll_en
# high throughout). With force, a source holds vctrl there instead. With
# settle, a list {band keep margin}, the run ends once the loop has settled
# (tdc::settle_control), and cycles is the most it runs.
proc tdc::dll_loop_deck {preamble trim start cycles {en_time 0.2e-9} {force {}} {settle {}}} {
    variable loop_step
    variable ref_delay
    variable ref_period
    variable div_lag
    variable edge
    variable source_resistance
    if {$start ni {fast slow}} { error "start must be fast or slow, not $start" }
    set text "dll closed loop\n$preamble[options]"
    append text "Vdd vdd 0 {vdd}\n"
    set reset [expr {$ref_period / 2 + 0.4e-9}]
    foreach line {x y} delay [list $ref_delay [expr {$ref_delay + $div_lag}]] {
        set high [expr {$ref_delay + $reset - $delay - $edge}]
        append text "Vstart_$line start_${line}_source 0 pulse(0 {vdd} $delay $edge $edge $high $ref_period)\n"
        append text "Rstart_$line start_${line}_source start_$line $source_resistance\n"
    }
    append text [trim_sources $trim]
    if {$start eq "fast"} {
        set rise [expr {$en_time + $edge}]
        append text "Vdll_en dll_en_source 0 pwl(0 0 $en_time 0 $rise {vdd})\n"
    } else {
        append text "Vdll_en dll_en_source 0 {vdd}\n"
    }
    append text "Rdll_en dll_en_source dll_en $source_resistance\n"
    append text [dll_loop_circuit]
    set state ".ic v(xdetector.up)=0 v(xdetector.down)=0"
    if {$force ne ""} {
        append text "Vforce vctrl 0 $force\n"
    } elseif {$start eq "slow"} {
        append state " v(vctrl)=0"
    }
    append text "$state\n"
    # A 2 ps step stopped on a source breakpoint at 7.55 ns ("Timestep too
    # small"), so the step is held just below it.
    append text ".tran 1p [loop_stop $cycles] 0 $loop_step\n"
    set vectors "v(vctrl) v(x8) v(y9) v(dll_en)"
    if {$force ne ""} { append vectors " v(x0) v(y0) i(Vforce)" }
    append vectors " v(vce)"
    if {$settle eq ""} {
        append text ".control\nrun\nwrdata dll_loop.txt $vectors\n.endc\n.end\n"
    } else {
        if {$force ne ""} { error "a forced control does not settle" }
        append text "[settle_control $cycles $vectors {*}$settle].end\n"
    }
    return $text
}

# Transistors of the DLL's own deck, from the bias block to the wire loads,
# for sources that drive start_x, start_y, dll_en and the trim bits.
proc tdc::dll_loop_circuit {} {
    set text ""
    append text "Xbias vbiasn vbiasp vdd 0 bias\n"
    append text [trim_circuit]
    set bank [bank_pins]
    append text "Xdrive_x start_x x0 $bank vdd 0 tdc_buf_drive\n"
    append text "Xdrive_y start_y y0 $bank vdd 0 tdc_buf_drive\n"
    for {set i 1} {$i <= 9} {incr i} {
        append text "Xline_x$i x[expr {$i - 1}] x$i $bank vdd 0 tdc_buf_x\n"
    }
    for {set j 1} {$j <= 9} {incr j} {
        append text "Xline_y$j y[expr {$j - 1}] y$j $bank vce vdd 0 tdc_buf_y\n"
    }
    append text "Xline_y_end y9 vdd 0 tdc_end\n"
    foreach line {x y} detector_tap {8 9} {
        for {set k 0} {$k <= 9} {incr k} {
            append text [dummy_fill $line$k [expr {$k == $detector_tap ? 9 : 10}]]
        }
    }
    append text "Xdetector x8 y9 upb dn vdd 0 dll_pd\n"
    append text "Xpump upb dn dll_en vctrl vbiasn vdd 0 dll_cp\n"
    append text "Xfollower vctrl vbiasn vce vdd 0 dll_follower\n"
    set nets {start_x start_y dll_en upb dn vctrl vce}
    for {set k 0} {$k <= 9} {incr k} { lappend nets x$k y$k }
    foreach net $nets { append text "Cwire_$net $net 0 {cwire}\n" }
    return $text
}

# The trim bank's lines: the TRIM bits as trim_sources drives them, through
# the assembly's own line drivers.
proc tdc::bank_pins {} {
    return "t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0"
}

proc tdc::trim_circuit {} {
    set text "Xtrim trim4 trim3 trim2 trim1 trim0 [bank_pins] vdd 0 tdc_trimdrv\n"
    foreach net [bank_pins] { append text "Cwire_$net $net 0 {cwire}\n" }
    return $text
}

# DLL IN A REFERENCE DROPOUT

# The DLL's own deck with the reference stopped: REF and DIV held low behind
# their source resistance, dll_en high, vctrl starting at start from an
# operating point that holds it there, for length seconds.
#
# ngspice hangs rshunt on every node, the devices' internal nodes included,
# so at 1 GOhm vctrl and each of the four devices on it lose V/rshunt, about
# 2 nA in all, against the pump's own 0.2 to 0.4 nA. This deck raises rshunt
# to dropout_shunt, at which its operating point solves at every corner.
proc tdc::dropout_deck {preamble trim start length} {
    variable dropout_shunt
    variable dropout_step
    variable source_resistance
    foreach {name value} [list start $start length $length] {
        if {![string is double -strict $value]} { error "$name is not a number: $value" }
    }
    if {$length <= 0} { error "length must be positive, not $length" }
    set text "dll dropout\n$preamble[options $dropout_shunt]"
    append text "Vdd vdd 0 {vdd}\n"
    foreach line {x y} {
        append text "Vstart_$line start_${line}_source 0 0\n"
        append text "Rstart_$line start_${line}_source start_$line $source_resistance\n"
    }
    append text [trim_sources $trim]
    append text "Vdll_en dll_en_source 0 {vdd}\nRdll_en dll_en_source dll_en $source_resistance\n"
    append text [dll_loop_circuit]
    append text ".ic v(xdetector.up)=0 v(xdetector.down)=0 v(vctrl)=$start\n"
    append text ".tran 1n $length 0 $dropout_step\n"
    append text ".control\nrun\nwrdata dropout.txt v(vctrl)\n.endc\n.end\n"
    return $text
}

# Drift of vctrl in a dropout run against the control it started from, at
# after seconds, as {drift end_drift}: the value at after and at the run's end.
proc tdc::read_dropout {path start after} {
    lassign [spicerun::read_table $path] times vctrl
    foreach {name value} [list start $start after $after] {
        if {![string is double -strict $value]} { error "$name is not a number: $value" }
    }
    if {[lindex $times end] < $after} { error "the dropout run ends at [lindex $times end] s, before $after s" }
    if {abs([lindex $vctrl 0] - $start) > 1e-4} {
        error "the dropout run starts at [format %.6f [lindex $vctrl 0]] V, not at $start V"
    }
    return [list [expr {[sample $times $vctrl $after] - $start}] [expr {[lindex $vctrl end] - $start}]]
}

# Move of threshold code, in TDC steps, for a drift of vctrl (V). The
# threshold of arbiter (i, j) is i tau1 - j tau2, so it moves by -j times the
# change of tau2, and sensitivity is that of 9 tau2 to vctrl (s/V).
proc tdc::threshold_shift {drift sensitivity step code} {
    foreach value [list $drift $sensitivity $step] {
        if {![string is double -strict $value]} { error "not a number: $value" }
    }
    if {$step <= 0} { error "step must be positive, not $step" }
    set pair [lsearch -inline -index 0 [arbiters] $code]
    if {$pair eq ""} { error "no arbiter for code $code" }
    set j [lindex $pair 2]
    return [expr {-$j * $sensitivity * $drift / 9.0 / $step}]
}

# End of a closed-loop run of cycles reference cycles: 0.08 of a period
# before the REF edge that follows the last, after its falling-edge
# comparison and its pump pulses.
proc tdc::loop_stop {cycles} {
    variable ref_delay
    variable ref_period
    return [expr {$ref_delay + ($cycles - 0.08) * $ref_period}]
}

# Control section that ends a closed-loop run once it has settled. The run
# stops where a run of 1, 2, ... cycles would end, and ngspice measures the
# falling-edge error X8 less Y9 of the cycle just finished, with the windows
# of tdc::falling_errors. It ends at the first cycle count whose last
# 2 keep + margin errors all lie within band of the mean of the last keep,
# so that tdc::settle finds at least 2 keep + margin settled cycles in it,
# or else at cycles. A missing edge fails the measurement, which ngspice
# reports as an error. vectors are written to dll_loop.txt.
proc tdc::settle_control {cycles vectors band keep margin} {
    variable ref_delay
    variable ref_period
    foreach {name value} [list cycles $cycles keep $keep margin $margin] {
        if {![string is integer -strict $value] || $value < 0} { error "$name must be a whole number, not $value" }
    }
    if {![string is double -strict $band] || $band <= 0} { error "band must be positive, not $band" }
    if {$keep < 1} { error "keep must be at least 1" }
    set length [expr {2 * $keep + $margin}]
    if {$cycles < $length} { error "$cycles cycles cannot hold $length settled ones" }
    set mid [expr {[spicerun::setting vdd] / 2.0}]
    set half [expr {$ref_period / 2.0}]
    set text ".control\nsave $vectors\n"
    append text "let errors = vector($cycles) * 0\nlet settled = 0\n"
    for {set n 1} {$n <= $cycles} {incr n} {
        set start [expr {$ref_delay + $ref_period / 4 + ($n - 1) * $ref_period}]
        if {$n > 1} { append text "if settled = 0\ndelete all\n" }
        if {$n < $cycles} { append text "stop when time > [format %.6e [loop_stop $n]]\n" }
        append text [expr {$n == 1 ? "run" : "resume"}] \n
        append text "unlet x8_fall y9_from y9_fall\n"
        append text "meas tran x8_fall when v(x8)=$mid fall=1 from=[format %.6e $start]\n"
        append text "let y9_from = x8_fall - $half\n"
        append text "meas tran y9_fall when v(y9)=$mid fall=1 from=\$&y9_from\n"
        append text "let errors\[[expr {$n - 1}]\] = x8_fall - y9_fall\n"
        if {$n >= $length} {
            append text "let final = mean(errors\[[expr {$n - $keep}],[expr {$n - 1}]\])\n"
            append text "let spread = vecmax(abs(errors\[[expr {$n - $length}],[expr {$n - 1}]\] - final))\n"
            append text "if spread <= $band\nlet settled = 1\necho settled after $n cycles\nend\n"
        }
        if {$n > 1} { append text "end\n" }
    }
    append text "wrdata dll_loop.txt $vectors\nrusage everything\n.endc\n"
    return $text
}

# Per-cycle falling edges of X8 and Y9. X8 falls once a reference period
# from first, and its Y9 edge is the one within half a period of it. Returns
# one {time error} a cycle: the X8 edge and X8 less Y9.
proc tdc::falling_errors {times x8 y9 level first count} {
    variable ref_period
    set half [expr {$ref_period / 2.0}]
    set result {}
    for {set n 0} {$n < $count} {incr n} {
        set start [expr {$first + $n * $ref_period}]
        if {[catch {crossing $times $x8 $level fall $start} x] || $x >= $start + $ref_period} {
            error "no X8 falling edge in cycle [expr {$n + 1}]"
        }
        if {[catch {crossing $times $y9 $level fall [expr {$x - $half}]} y] || $y >= $x + $half} {
            error "no Y9 falling edge in cycle [expr {$n + 1}]"
        }
        lappend result [list $x [expr {$x - $y}]]
    }
    return $result
}

# First index from which every value stays within band of the final value,
# the mean of the last keep values, as {index final}. The run counts as
# settled only with at least 2 keep values inside the band.
proc tdc::settle {values band keep} {
    set count [llength $values]
    if {$keep < 1 || $count < 2 * $keep} { error "need at least [expr {2 * $keep}] values, got $count" }
    foreach value $values {
        if {![string is double -strict $value]} { error "not a number: $value" }
    }
    set final [expr {[tcl::mathop::+ {*}[lrange $values end-[expr {$keep - 1}] end]] / double($keep)}]
    set index $count
    for {set n [expr {$count - 1}]} {$n >= 0} {incr n -1} {
        if {abs([lindex $values $n] - $final) > $band} { break }
        set index $n
    }
    if {$index > $count - 2 * $keep} {
        error "not settled: only [expr {$count - $index}] of $count values within $band of $final"
    }
    return [list $index $final]
}

# Reads a closed-loop run and returns a dict: the time dll_en rose (0 for a
# run started with it high), each cycle's comparison time, falling-edge error
# and vctrl 0.1 ns before its comparison. With no cycles given, the run
# holds as many as end where it ends (tdc::loop_cycles).
proc tdc::read_dll_loop {path {cycles {}}} {
    variable ref_delay
    variable ref_period
    lassign [spicerun::read_table $path] times vctrl x8 y9 en vce
    if {$cycles eq ""} { set cycles [loop_cycles [lindex $times end]] }
    set mid [expr {[spicerun::setting vdd] / 2.0}]
    if {[lindex $en 0] > $mid} {
        set enable 0.0
    } else {
        set enable [crossing $times $en $mid rise]
    }
    set edges [falling_errors $times $x8 $y9 $mid [expr {$ref_delay + $ref_period / 4}] $cycles]
    set control {}
    foreach edge $edges {
        lappend control [sample $times $vctrl [expr {[lindex $edge 0] - 0.1e-9}]]
    }
    set last [expr {$ref_delay + ($cycles - 1) * $ref_period}]
    set stop [expr {min($last + $ref_period, [lindex $times end])}]
    set compared [expr {[lindex $edges end 0] - 0.1e-9}]
    set result [dict create enable $enable times [lmap edge $edges {lindex $edge 0}] \
        errors [lmap edge $edges {lindex $edge 1}] vctrl $control \
        ripple [ripple $times $vctrl $last $stop $compared]]
    if {[llength $vce]} { dict set result kick [swing $times $vce $last [expr {$last + $ref_period / 2}]] }
    return $result
}

# Peak-to-peak of a wave from start to stop.
proc tdc::swing {times values start stop} {
    if {[lindex $times 0] > $start || [lindex $times end] < $stop} { error "$start to $stop is outside the waveform" }
    foreach v $values {
        if {![string is double -strict $v] || [string match -nocase *n* $v]} { error "not a number: $v" }
    }
    set low [sample $times $values $start]
    set high $low
    foreach t $times v $values {
        if {$t < $start || $t > $stop} { continue }
        set low [expr {min($low, $v)}]
        set high [expr {max($high, $v)}]
    }
    return [expr {$high - $low}]
}

# Number of cycles of a closed-loop run that ends at end, which must be where
# a run of that many cycles ends (tdc::loop_stop), give or take 0.01 of a
# period, since a run stopped once settled ends at the first time point past
# it. Any other end is a run cut short.
proc tdc::loop_cycles {end} {
    variable ref_delay
    variable ref_period
    if {![string is double -strict $end]} { error "run end is not a time: $end" }
    set cycles [expr {round(($end - $ref_delay) / $ref_period + 0.08)}]
    if {$cycles < 1 || abs($end - [loop_stop $cycles]) > 0.01 * $ref_period} {
        error "the run ends at $end s, not at the end of a cycle"
    }
    return $cycles
}

# Ripple of vctrl over one cycle from start to stop, as {peak_to_peak
# excursion}: the excursion is the largest distance, from its REF edge to
# the comparison at compared, from the value at the comparison, which is
# the control that the rising edges see against the one the DLL settles.
proc tdc::ripple {times values start stop compared} {
    if {$compared < $start || $compared > $stop} { error "comparison at $compared is outside $start to $stop" }
    if {[lindex $times 0] > $start || [lindex $times end] < $stop} { error "cycle $start to $stop is outside the waveform" }
    foreach value $values {
        if {![string is double -strict $value]} { error "not a number: $value" }
    }
    set reference [sample $times $values $compared]
    set low $reference
    set high $reference
    set excursion 0.0
    foreach t $times v $values {
        if {$t < $start || $t > $stop} { continue }
        set low [expr {min($low, $v)}]
        set high [expr {max($high, $v)}]
        if {$t <= $compared} { set excursion [expr {max($excursion, abs($v - $reference))}] }
    }
    return [list [expr {$high - $low}] $excursion]
}

# Closed-loop lock point against the forced one, in TDC steps, through the
# sensitivity of 9 tau2 to vctrl (s/V).
proc tdc::lock_distance {closed forced sensitivity step} {
    foreach value [list $closed $forced $sensitivity $step] {
        if {![string is double -strict $value]} { error "not a number: $value" }
    }
    if {$step <= 0} { error "step must be positive, not $step" }
    return [expr {abs(($closed - $forced) * $sensitivity) / $step}]
}

# Forced lock point of the closed-loop deck, by the search of
# dll_lock_search started from two runs at first and second, so that the
# closed loop is compared with a forced search on the same circuit. Each run
# takes about 10 s at tt. Searches under different names keep apart, so two
# chains can search at once. Returns a dict: vctrl at lock, the evaluations
# {vctrl charge error}, the sensitivity of 9 tau2 on falling edges to vctrl
# (s/V) from the first two, the falling-edge error at zero charge, between
# the last two, and the slope of the speed error (1/s per V) between them.
proc tdc::dll_loop_lock {preamble trim first second {name loop_forced} {limit 12}} {
    variable lock_tolerance
    variable searches
    dict set searches $name [dict create cache {} charges {} speeds {} count 0]
    set jobs {}
    foreach vctrl [list $first $second] job [list ${name}_1 ${name}_2] {
        lappend jobs $job [dll_loop_deck $preamble $trim fast 1 0.2e-9 $vctrl]
    }
    set delays {}
    foreach vctrl [list $first $second] folder [await $jobs 1] job [list ${name}_1 ${name}_2] {
        if {[catch {read_dll_forced [file join $folder dll_loop.txt]} result]} {
            set result [dll_forced_long $preamble $trim $vctrl ${job}_long]
        }
        dict set searches $name cache $vctrl $result
        lappend delays [lindex $result 1]
    }
    set sensitivity [expr {([lindex $delays 1] - [lindex $delays 0]) / ($second - $first)}]
    set command [list tdc::dll_loop_error $preamble $trim $name]
    lassign [find_zero $command $first $second $lock_tolerance $limit 0.0 [spicerun::setting vdd]] vctrl
    set charges [dict get $searches $name charges]
    lassign [lindex $charges end-1] v0 q0 e0
    lassign [lindex $charges end] v1 q1 e1
    set error [expr {$q1 == $q0 ? $e1 : $e1 - $q1 * ($e1 - $e0) / ($q1 - $q0)}]
    lassign [lindex [dict get $searches $name speeds] end-1] v0 f0
    lassign [lindex [dict get $searches $name speeds] end] v1 f1
    set slope [expr {($f1 - $f0) / ($v1 - $v0)}]
    return [dict create vctrl $vctrl evaluations $charges sensitivity $sensitivity error $error slope $slope]
}

# {charge delay error} of a forced closed-loop deck: the net charge into
# vctrl over one period from before the falling edges, 9 tau2 on falling edges and
# the falling-edge error X8 less Y9.
proc tdc::read_dll_forced {path} {
    lassign [read_dll_edges $path] rise fall
    lassign [spicerun::read_table $path] times vctrl x8 y9 en x0 y0 force
    set mid [expr {[spicerun::setting vdd] / 2.0}]
    set falls {}
    foreach wave [list $x0 $x8] {
        lappend falls [crossing $times $wave $mid fall [crossing $times $wave $mid rise]]
    }
    lassign $falls fall_x0 fall_x8
    set charge [period_charge $times $force [expr {$fall_x0 - 50e-12}] [lindex $times end]]
    set fall_y9 [expr {[dict get $fall y0] + [dict get $fall delay]}]
    return [list $charge [dict get $fall delay] [expr {$fall_x8 - $fall_y9}]]
}

# 9 tau2 on rising and on falling edges of a forced closed-loop deck, each as
# a dict of Y0's edge and the delay to Y9's.
proc tdc::read_dll_edges {path} {
    lassign [spicerun::read_table $path] times vctrl x8 y9 en x0 y0
    set mid [expr {[spicerun::setting vdd] / 2.0}]
    set edges {}
    foreach wave [list $y0 $y9] {
        set rise [crossing $times $wave $mid rise]
        lappend edges $rise [crossing $times $wave $mid fall $rise]
    }
    lassign $edges rise_y0 fall_y0 rise_y9 fall_y9
    return [list [dict create y0 $rise_y0 delay [expr {$rise_y9 - $rise_y0}]] \
        [dict create y0 $fall_y0 delay [expr {$fall_y9 - $fall_y0}]]]
}

# Rising edges' share of a control step against the falling edges': 9 tau2's
# change on rising edges over its change on falling edges between two forced
# controls about vctrl, on the DLL's own deck.
proc tdc::edge_share {preamble trim vctrl {step 0.025}} {
    set points [list [expr {$vctrl - $step}] [expr {$vctrl + $step}]]
    set jobs {}
    foreach point $points side {low high} {
        lappend jobs share_$side [dll_loop_deck $preamble $trim fast 1.4 0.2e-9 $point]
    }
    set results [lmap folder [await $jobs] { read_dll_edges [file join $folder dll_loop.txt] }]
    lassign $results low high
    set rise [expr {[dict get [lindex $high 0] delay] - [dict get [lindex $low 0] delay]}]
    set fall [expr {[dict get [lindex $high 1] delay] - [dict get [lindex $low 1] delay]}]
    if {$fall == 0} { error "a control step of [expr {2 * $step}] V leaves 9 tau2 unchanged on falling edges" }
    return [dict create share [expr {$rise / $fall}] rise $rise fall $fall]
}

# Near the slow end Y9 can fall after one cycle's stop, so such a point runs
# again for 1.4 cycles.
proc tdc::dll_forced_long {preamble trim vctrl name} {
    set folder [run_deck $name [dll_loop_deck $preamble $trim fast 1.4 0.2e-9 $vctrl]]
    return [read_dll_forced [file join $folder dll_loop.txt]]
}

proc tdc::dll_loop_error {preamble trim search vctrl} {
    variable searches
    variable pump_current
    if {[dict exists $searches $search cache $vctrl]} {
        lassign [dict get $searches $search cache $vctrl] charge delay error
    } else {
        set count [dict get $searches $search count]
        dict set searches $search count [incr count]
        set name ${search}_[expr {$count + 2}]
        set folder [run_deck $name [dll_loop_deck $preamble $trim fast 1 0.2e-9 $vctrl]]
        if {[catch {read_dll_forced [file join $folder dll_loop.txt]} result]} {
            set result [dll_forced_long $preamble $trim $vctrl ${name}_long]
        }
        lassign $result charge delay error
    }
    set charges [dict get $searches $search charges]
    dict set searches $search charges [lappend charges [list $vctrl $charge $error]]
    set speed [speed_error $delay $charge $pump_current]
    set speeds [dict get $searches $search speeds]
    dict set searches $search speeds [lappend speeds [list $vctrl $speed]]
    return $speed
}

# PARALLEL RUNS

# Starts a deck in its own folder under the run folder, through spicerun::run
# in a child process so that its log is read as any other run's. Returns a
# handle for finish.
proc tdc::start {name deck} {
    variable library
    set dir [spicerun::setting dir]
    set folder [file join $dir $name]
    set ::env(SIGNOFF_DIR) $folder
    set channel [open |[list [info nameofexecutable] $library $name 2>@1] r+]
    set ::env(SIGNOFF_DIR) $dir
    puts -nonewline $channel $deck
    chan close $channel write
    return [list $name $channel $folder]
}

# Waits for a started deck and returns its folder.
proc tdc::finish {handle} {
    lassign $handle name channel folder
    set output [read $channel]
    if {[catch {close $channel} message]} {
        error "$name: [string trim "$output $message"]"
    }
    return $folder
}

# Runs decks side by side, at most workers at a time, or at_once where
# given. jobs is a list of name deck pairs. Returns their folders in order.
proc tdc::run_parallel {jobs {at_once {}}} {
    variable workers
    set count [expr {$at_once eq "" ? $workers : min($workers, $at_once)}]
    if {![string is integer -strict $count] || $count < 1} { error "runs at once must be a whole number from 1, not $count" }
    set folders {}
    set failures {}
    for {set first 0} {$first < [llength $jobs]} {incr first [expr {2 * $count}]} {
        set handles {}
        foreach {name deck} [lrange $jobs $first [expr {$first + 2 * $count - 1}]] {
            lappend handles [start $name $deck]
        }
        foreach handle $handles {
            if {[catch {lappend folders [finish $handle]} message]} { lappend failures $message }
        }
    }
    if {[llength $failures]} { error [join $failures \n] }
    return $folders
}

# CHAINS OF RUNS
# A chain is a command that tdc::run_chains runs as a coroutine. Its decks go
# through run_deck or await, which queue them for the workers and resume the
# chain when they have ended, so several chains share the workers. A queued
# deck of a higher priority starts first, and of equal ones the older. Outside
# a chain run_deck runs in the run folder itself and await through
# run_parallel, as the searches of the other benches call them.

# Runs a deck and returns the folder that holds its log and output.
proc tdc::run_deck {name deck} {
    set deck [with_rusage $deck]
    if {[info coroutine] ne ""} {
        return [lindex [await [list $name $deck]] 0]
    }
    solve $name $deck
    set folder [spicerun::setting dir]
    record_cost $name [file join $folder $name.log]
    return $folder
}

# Runs name deck pairs and returns their folders in order.
proc tdc::await {jobs {at_once {}}} {
    variable waiting
    variable requests
    variable sequence
    variable chains
    if {[llength $jobs] % 2 || ![llength $jobs]} { error "jobs must be name deck pairs" }
    set reported {}
    foreach {name deck} $jobs { lappend reported $name [with_rusage $deck] }
    set jobs $reported
    set chain [info coroutine]
    if {$chain eq ""} {
        set folders [run_parallel $jobs $at_once]
        foreach {name deck} $jobs folder $folders {
            record_cost $name [file join $folder $name.log]
        }
        return $folders
    }
    set request [incr sequence]
    set requests($request) [dict create chain $chain left [expr {[llength $jobs] / 2}] folders {} failures {}]
    set index 0
    foreach {name deck} $jobs {
        lappend waiting [list [dict get $chains $chain] [incr sequence] $request $index $name $deck]
        incr index
    }
    lassign [yield] code value
    return -code $code $value
}

# Starts a chain, which runs until its first deck. Called from a chain, the
# new one joins the chains that tdc::run_chains drives.
proc tdc::spawn {name priority command} {
    variable chains
    variable failures
    if {![string is integer -strict $priority]} { error "priority must be an integer, not $priority" }
    set chain ::tdc::chain::$name
    if {[dict exists $chains $chain]} { error "a chain $name is running" }
    dict set chains $chain $priority
    if {[catch {coroutine $chain {*}$command} message]} {
        lappend failures "$name: $message"
    }
    if {![llength [info commands $chain]]} { dict unset chains $chain }
}

# Runs the chains, a list of name priority command triples, until every one
# has returned, at most workers decks at a time. After a failure no deck
# starts, the running ones are waited for and the failures are raised together.
proc tdc::run_chains {list} {
    variable workers
    variable waiting {}
    variable chains [dict create]
    variable failures {}
    variable requests
    array unset requests
    if {![string is integer -strict $workers] || $workers < 1} { error "workers must be a whole number from 1, not $workers" }
    foreach {name priority command} $list { spawn $name $priority $command }
    set running {}
    while 1 {
        while {[llength $running] < $workers && [llength $waiting] && ![llength $failures]} {
            set waiting [lsort -integer -increasing -index 1 $waiting]
            set waiting [lsort -integer -decreasing -index 0 $waiting]
            set waiting [lassign $waiting job]
            lassign $job priority order request index name deck
            set handle [start $name $deck]
            chan configure [lindex $handle 1] -blocking 0
            lappend running [list $handle $request $index ""]
        }
        if {![llength $running]} {
            if {[llength $failures]} { break }
            if {[dict size $chains]} { error "chains wait with no deck queued: [dict keys $chains]" }
            break
        }
        after 200
        set still {}
        foreach entry $running {
            lassign $entry handle request index output
            lassign $handle name channel folder
            append output [read $channel]
            if {![chan eof $channel]} {
                lappend still [list $handle $request $index $output]
                continue
            }
            chan configure $channel -blocking 1
            if {[catch {close $channel} message]} {
                dict lappend requests($request) failures "$name: [string trim "$output $message"]"
            } elseif {[catch {record_cost $name [file join $folder $name.log]} message]} {
                dict lappend requests($request) failures "$name: $message"
            }
            dict set requests($request) folders $index $folder
            dict incr requests($request) left -1
            if {[dict get $requests($request) left] == 0} { resume $request }
        }
        set running $still
    }
    if {[llength $failures]} { error [join $failures \n] }
}

# Hands a finished request's folders, or its failures, to its chain.
proc tdc::resume {request} {
    variable requests
    variable chains
    variable failures
    set entry $requests($request)
    unset requests($request)
    set chain [dict get $entry chain]
    if {[llength [dict get $entry failures]]} {
        set answer [list error [join [dict get $entry failures] \n]]
    } else {
        set folders [dict get $entry folders]
        set answer [list ok [lmap index [lsort -integer [dict keys $folders]] { dict get $folders $index }]]
    }
    if {[catch {$chain $answer} message]} {
        lappend failures "[namespace tail $chain]: $message"
    }
    if {![llength [info commands $chain]]} { dict unset chains $chain }
}

# RUN COST

# Adds a report of the run's time points and CPU time to a deck's control
# section, unless it already asks for one.
proc tdc::with_rusage {deck} {
    if {[string first "\nrusage " $deck] >= 0} { return $deck }
    if {![regsub {\n\.endc\n} $deck "\nrusage everything\n.endc\n" deck]} {
        error "the deck has no control section to report its run cost in"
    }
    return $deck
}

# Adds a run's time points and CPU seconds from its log to the cost of its
# part, the run's name without its number and retry suffix.
proc tdc::record_cost {name log} {
    variable costs
    set text [spicerun::read_file $log]
    if {![regexp {Transient timepoints = ([0-9]+)} $text -> points]} { error "no time points in $log" }
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> seconds]} { error "no analysis time in $log" }
    set part [cost_part $name]
    foreach key {runs points seconds} value [list 1 $points $seconds] {
        dict set costs $part $key [expr {[dict exists $costs $part $key] ? [dict get $costs $part $key] + $value : $value}]
    }
}

proc tdc::cost_part {name} {
    regsub {(_again|_long)$} $name "" name
    regsub {_[0-9]+$} $name "" name
    return $name
}

# Transistors in a deck. Its own instance lines go into a subcircuit, counted
# with the netlists that the deck includes.
proc tdc::device_count {deck} {
    regsub -all {\n\s*\+} $deck " " deck
    set body ""
    set control 0
    foreach line [split $deck \n] {
        set line [string trim $line]
        switch -regexp -- [string tolower $line] {
            {^\.control} { set control 1 }
            {^\.endc} { set control 0 }
            {^[nx]} { if {!$control} { append body $line \n } }
        }
    }
    set includes [join [regexp -all -inline -line {^\.include\s+\S+} $deck] \n]
    set channel [file tempfile path deck_top.spice]
    puts $channel ".subckt deck_top\n$body.ends"
    close $channel
    try {
        return [kadra::device_count [concat [kadra::netlist_files $includes] [list $path]] deck_top]
    } finally {
        file delete $path
    }
}

# FORCED LOCK POINT FROM A CLOSE START

# Secant search of tdc::dll_lock_search on the whole TDC, started from one
# conversion at first and a second where slope, the speed error's slope
# (1/s per V) taken from the closed-loop deck, puts the zero. Each conversion
# takes about 2 CPU minutes at tt. From so close a start the secant through the
# two needs no third conversion, where a second point 5 mV away left the
# secant 0.08 mV off at tt. The second point lies at least lock_tolerance and
# at most 10 mV from the first. Returns a dict: vctrl at lock, the
# evaluations {vctrl charge}, the sensitivity of 9 tau2 on falling edges to
# vctrl (s/V) over the first two, and the second point.
proc tdc::forced_lock_near {preamble trim first slope {limit 6}} {
    variable lock_tolerance
    variable pump_current
    variable evaluation_count 0
    variable charges {}
    variable cache [dict create]
    if {![string is double -strict $slope] || $slope == 0} { error "slope must be a nonzero number, not $slope" }
    set result [forced_point $preamble $trim $first forced_1]
    set fall_y [dict get $result fall_y]
    set delay [expr {[lindex $fall_y 9] - [lindex $fall_y 0]}]
    set step [newton_step [speed_error $delay [dict get $result charge] $pump_current] $slope $lock_tolerance 0.01]
    set second [expr {$first + $step}]
    set other [forced_point $preamble $trim $second forced_2]
    set fall_y [dict get $other fall_y]
    set sensitivity [expr {([lindex $fall_y 9] - [lindex $fall_y 0] - $delay) / $step}]
    set command [list tdc::cached_lock_error $preamble $trim]
    lassign [find_zero $command $first $second $lock_tolerance $limit 0.0 [spicerun::setting vdd]] vctrl
    return [dict create vctrl $vctrl evaluations $charges sensitivity $sensitivity second $second]
}

# Step to the zero of a function of value error and slope, at least shortest
# and at most longest long.
proc tdc::newton_step {error slope shortest longest} {
    foreach value [list $error $slope] {
        if {![string is double -strict $value]} { error "not a number: $value" }
    }
    if {$slope == 0} { error "zero slope" }
    set step [expr {-$error / double($slope)}]
    set step [expr {max(-$longest, min($longest, $step))}]
    if {abs($step) < $shortest} { set step [expr {$step < 0 ? -$shortest : $shortest}] }
    return $step
}

# One conversion at vctrl, again for longer where the detector is still busy,
# kept in the search's cache.
proc tdc::forced_point {preamble trim vctrl name} {
    variable ref_delay
    variable ref_period
    variable cache
    set stop [expr {$ref_delay + 0.92 * $ref_period}]
    set folder [run_deck $name [conversion_deck $preamble $trim $vctrl $stop]]
    set result [read_conversion [spicerun::read_table [file join $folder conversion.txt]]]
    if {![dict get $result settled]} { set result [evaluate $preamble $trim $vctrl ${name}_again] }
    dict set cache $vctrl $result
    return $result
}

proc tdc::cached_lock_error {preamble trim vctrl} {
    variable cache
    variable charges
    variable pump_current
    if {[dict exists $cache $vctrl]} {
        set result [dict get $cache $vctrl]
    } else {
        variable evaluation_count
        set result [evaluate $preamble $trim $vctrl forced_[expr {[incr evaluation_count] + 2}]]
    }
    set charge [dict get $result charge]
    lappend charges [list $vctrl $charge]
    set fall_y [dict get $result fall_y]
    return [speed_error [expr {[lindex $fall_y 9] - [lindex $fall_y 0]}] $charge $pump_current]
}

# LINE X TRIM

proc tdc::line_x_deck {preamble trim stop} {
    variable ref_delay
    variable lock_code
    set text "line x\n$preamble[options]"
    append text "Vdd vdd 0 {vdd}\n"
    append text [clock_source ref ref $ref_delay]
    append text [trim_sources $trim]
    append text [trim_circuit]
    set bank [bank_pins]
    append text "Xdrive ref x_start $bank vdd 0 tdc_buf_x\n"
    append text "Xdrive0 x_start x0 $bank vdd 0 tdc_buf_drive\n"
    for {set i 1} {$i <= 16} {incr i} {
        append text "Xline$i x[expr {$i - 1}] x$i $bank vdd 0 tdc_buf_x\n"
    }
    append text "Xline_end x16 vdd 0 tdc_end\n"

    # Taps carry the arbiters that fire at the lock code as real arbiters with
    # Y held low, and the rest as dummies, because a firing arbiter loads its
    # X input more than one that does not.
    set firing [lrepeat 17 0]
    foreach pair [arbiters] {
        lassign $pair m i j
        if {$m < $lock_code} { lset firing $i [expr {[lindex $firing $i] + 1}] }
    }
    lset firing 8 [expr {[lindex $firing 8] + 1}]
    for {set i 0} {$i <= 16} {incr i} {
        for {set k 0} {$k < [lindex $firing $i]} {incr k} {
            append text "Xfire${i}_$k x$i 0 fire${i}_$k vdd 0 tdc_latch\n"
        }
        append text [dummy_fill x$i [expr {10 - [lindex $firing $i]}]]
        append text "Cwire_x$i x$i 0 {cwire}\n"
    }
    append text "Cwire_start x_start 0 {cwire}\n"
    append text ".tran 1p $stop\n"
    # The run ends once the last tap is high.
    set high [format %.4g [expr {0.9 * [spicerun::setting vdd]}]]
    append text ".control\nstop when v(x16) > $high\nrun\nwrdata line_x.txt v(x0) v(x16)\n.endc\n.end\n"
    return $text
}

# Dummies for count latch inputs on a tap.
proc tdc::dummy_fill {tap count} {
    set text ""
    foreach size {8 4 2 1} {
        if {$count >= $size} {
            set cell [expr {$size == 1 ? "tdc_dummy" : "tdc_dummy$size"}]
            append text "Xfill_${tap}_$size $tap vdd 0 $cell\n"
            incr count -$size
        }
    }
    return $text
}

# tau1 on rising edges for a trim code, line X alone with its tap loads.
proc tdc::line_x_delay {preamble code} {
    set folder [run_deck line_x_$code [line_x_run_deck $preamble $code]]
    return [line_x_read $folder]
}

# As line_x_delay, but codes in known, a dict of code and tau1, are not run
# again.
proc tdc::line_x_known {preamble known code} {
    if {[dict exists $known $code]} { return [dict get $known $code] }
    return [line_x_delay $preamble $code]
}

proc tdc::line_x_run_deck {preamble code} {
    variable ref_delay
    return [line_x_deck $preamble $code [expr {$ref_delay + 0.8e-9}]]
}

proc tdc::line_x_read {folder} {
    lassign [spicerun::read_table [file join $folder line_x.txt]] times x0 x16
    set mid [expr {[spicerun::setting vdd] / 2.0}]
    return [expr {([crossing $times $x16 $mid rise] - [crossing $times $x0 $mid rise]) / 16.0}]
}

# Trim code whose tau1 is nearest 9 steps, by bisection. With ends, both end
# codes run side by side first and the search interpolates from them
# (tdc::interpolate_code), which picks the same code in fewer runs.
proc tdc::trim_search {preamble {ends 0}} {
    variable step_target
    set target [expr {9 * $step_target}]
    if {!$ends} { return [search_code [list tdc::line_x_delay $preamble] $target 31] }
    set known [dict create]
    set jobs {}
    foreach code {0 31} { lappend jobs line_x_$code [line_x_run_deck $preamble $code] }
    foreach code {0 31} folder [await $jobs] { dict set known $code [line_x_read $folder] }
    return [interpolate_code [list tdc::line_x_known $preamble $known] $target 31]
}

# ARBITER OFFSET

# One arbiter fed by two line buffers, each tap carrying the other nine latch
# inputs and the next buffer. class is a for line X against line Y, b for the
# tap-0 arbiter, whose inputs both come from the tap-0 drivers.
proc tdc::offset_deck {preamble trim vctrl class skew stop} {
    variable ref_delay
    set text "arbiter offset\n$preamble[options]"
    append text "Vdd vdd 0 {vdd}\n"
    append text [clock_source x x $ref_delay]
    append text [clock_source y y [expr {$ref_delay + $skew}]]
    append text [trim_sources $trim]
    append text "Vforce vctrl 0 $vctrl\n"
    append text "Xbias vbiasn vbiasp vdd 0 bias\n"
    append text "Xfollower vctrl vbiasn vce vdd 0 dll_follower\n"
    append text [trim_circuit]
    set bank [bank_pins]
    set x_cell [expr {$class eq "a" ? "$bank vdd 0 tdc_buf_x" : "$bank vdd 0 tdc_buf_drive"}]
    set y_cell [expr {$class eq "a" ? "$bank vce vdd 0 tdc_buf_y" : "$bank vdd 0 tdc_buf_drive"}]
    foreach side {x y} cell [list $x_cell $y_cell] {
        append text "X${side}1 $side ${side}1 $cell\n"
        append text "X${side}2 ${side}1 ${side}_tap $cell\n"
        append text "X${side}3 ${side}_tap ${side}_next $cell\n"
        append text "X${side}_fill8 ${side}_tap vdd 0 tdc_dummy8\nX${side}_fill1 ${side}_tap vdd 0 tdc_dummy\n"
        foreach net [list ${side}1 ${side}_tap ${side}_next] { append text "Cwire_$net $net 0 {cwire}\n" }
    }
    append text "Xarbiter x_tap y_tap q vdd 0 tdc_latch\n"
    append text "Nload_p q_flop q vdd vdd pmos_lvt nfin=1\nNload_n q_flop q 0 0 nmos_lvt nfin=1\nCwire_q q 0 {cwire}\n"
    append text ".tran 1p $stop\n"
    append text ".control\nrun\nwrdata offset.txt v(x_tap) v(y_tap) v(q)\n.endc\n.end\n"
    return $text
}

# Returns {fired skew} for one source skew: whether the arbiter fired, and
# the Y-minus-X skew measured at its inputs.
proc tdc::offset_trial {preamble trim vctrl class skew} {
    variable ref_delay
    set stop [expr {$ref_delay + 1.0e-9}]
    set folder [run_deck offset_$class [offset_deck $preamble $trim $vctrl $class $skew $stop]]
    lassign [spicerun::read_table [file join $folder offset.txt]] times x y q
    set mid [expr {[spicerun::setting vdd] / 2.0}]
    set measured [expr {[crossing $times $y $mid rise] - [crossing $times $x $mid rise]}]
    return [list [expr {[lindex $q end] > $mid}] $measured]
}

# Input skew at which the arbiter balances, by bisection on the source skew.
proc tdc::arbiter_offset {preamble trim vctrl class {span 20e-12} {resolution 0.02e-12}} {
    lassign [offset_trial $preamble $trim $vctrl $class [expr {-$span}]] fired_low skew_low
    lassign [offset_trial $preamble $trim $vctrl $class $span] fired_high skew_high
    if {$fired_low || !$fired_high} { error "arbiter class $class does not change state within $span s" }
    set low [expr {-$span}]
    set high $span
    while {$high - $low > $resolution} {
        set middle [expr {($low + $high) / 2.0}]
        lassign [offset_trial $preamble $trim $vctrl $class $middle] fired skew
        if {$fired} {
            set high $middle
            set skew_high $skew
        } else {
            set low $middle
            set skew_low $skew
        }
    }
    return [expr {($skew_low + $skew_high) / 2.0}]
}

# One offset per arbiter: arbiter 0 compares X0 and Y0, both from the tap-0
# drivers, and every other arbiter a line X tap with a line Y tap.
proc tdc::arbiter_offsets {preamble trim vctrl} {
    set line [arbiter_offset $preamble $trim $vctrl a]
    set tap0 [arbiter_offset $preamble $trim $vctrl b]
    return [concat [list $tap0] [lrepeat 83 $line]]
}

# WORKER
# Run as a script, this file runs the deck on its standard input in
# $SIGNOFF_DIR under the name given.
if {[info exists ::argv0] && [file normalize $::argv0] eq $tdc::library} {
    source [file join [file dirname $tdc::library] spicerun.tcl]
    tdc::solve [lindex $::argv 0] [read stdin]
}
