namespace eval loopmeasure {}

proc loopmeasure::check_samples {times values} {
    if {[llength $times] != [llength $values]} { error "time and value lists differ in length" }
    if {[llength $times] < 2} { error "fewer than two samples" }
    foreach x [concat $times $values] {
        if {![string is double -strict $x]} { error "not a number: $x" }
    }
}

# Linear interpolation of the crossings of LEVEL, rising or falling.
proc loopmeasure::crossings {times values level direction} {
    check_samples $times $values
    if {$direction ni {rise fall}} { error "direction must be rise or fall" }
    set edges {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set up [expr {$v0 < $level && $v1 >= $level}]
        set down [expr {$v0 > $level && $v1 <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            lappend edges [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $edges
}

# Time from the first rising crossing of LOW after AFTER to the next
# crossing of HIGH.
proc loopmeasure::rise_time {times values low high after} {
    if {$high <= $low} { error "the upper level must lie above the lower" }
    foreach start [crossings $times $values $low rise] {
        if {$start < $after} continue
        foreach stop [crossings $times $values $high rise] {
            if {$stop >= $start} { return [expr {$stop - $start}] }
        }
        error "the edge from [format %.4g $start] s never reaches $high"
    }
    error "no rising edge after [format %.4g $after] s"
}

# DIV edge minus REF edge for every REF edge, taking the one DIV edge that
# falls between EARLY before and LATE after it. Returns {tref error} pairs.
proc loopmeasure::phase_errors {ref_edges div_edges early late} {
    if {![llength $ref_edges]} { error "no REF edges" }
    if {[llength $ref_edges] > 1 && $early + $late >= [lindex $ref_edges 1] - [lindex $ref_edges 0]} {
        error "search window is not shorter than a reference period"
    }
    set pairs {}
    set index 0
    foreach tref $ref_edges {
        set found {}
        foreach tdiv $div_edges {
            if {$tdiv > $tref - $early && $tdiv <= $tref + $late} { lappend found $tdiv }
        }
        if {[llength $found] != 1} {
            error "REF edge $index at $tref has [llength $found] DIV edges in its window"
        }
        lappend pairs [list $tref [expr {[lindex $found 0] - $tref}]]
        incr index
    }
    return $pairs
}

# First cycle from which every error stays within TOLERANCE of the fixed
# REFERENCE to the end of the run, with at least HOLD cycles from there.
proc loopmeasure::lock_cycle {errors reference tolerance hold} {
    set count [llength $errors]
    if {!$count} { error "no phase errors" }
    foreach e [concat $errors [list $reference $tolerance]] {
        if {![string is double -strict $e] || [string match -nocase *n* $e]} { error "not a number: $e" }
    }
    set first $count
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        if {abs([lindex $errors $k] - $reference) > $tolerance} { break }
        set first $k
    }
    if {$count - $first < $hold} {
        error "not locked: within tolerance for only [expr {$count - $first}] of $hold cycles"
    }
    return $first
}

# Largest difference, in steps, between each captured code and its cycle's
# lag over STEP, over the cycles whose lag lies inside the window of TOP steps.
proc loopmeasure::code_lag_error {codes lags step top} {
    if {[llength $codes] != [llength $lags]} { error "[llength $codes] codes for [llength $lags] lags" }
    if {$step <= 0} { error "the step must be positive" }
    set worst {}
    foreach code $codes lag $lags {
        if {![string is double -strict $code] || ![string is double -strict $lag]} {
            error "not a number among the codes and lags"
        }
        if {$lag <= 0 || $lag >= $top * $step} continue
        set difference [expr {abs($code - $lag / $step)}]
        if {$worst eq "" || $difference > $worst} { set worst $difference }
    }
    if {$worst eq ""} { error "no cycle has its lag inside the window" }
    return $worst
}

# Time average of VALUES between T0 and T1, trapezoidal, on the samples inside.
proc loopmeasure::average {times values t0 t1} {
    check_samples $times $values
    if {$t1 <= $t0} { error "empty averaging window" }
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} { error "averaging window outside the run" }
    set area 0.0
    set tp {}
    foreach t $times v $values {
        if {$tp ne "" && $t < $tp} { error "time runs backwards at $t" }

        # ngspice can print one time point twice; such a pair spans nothing
        if {$tp ne "" && $t > $tp && $t > $t0 && $tp < $t1} {
            set a [expr {max($tp, $t0)}]
            set b [expr {min($t, $t1)}]
            set slope [expr {($v - $vp) / ($t - $tp)}]
            set va [expr {$vp + $slope * ($a - $tp)}]
            set vb [expr {$vp + $slope * ($b - $tp)}]
            set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        set tp $t
        set vp $v
    }
    return [expr {$area / ($t1 - $t0)}]
}

# Value of a waveform at time T, by linear interpolation.
proc loopmeasure::sample {times values t} {
    check_samples $times $values
    if {$t < [lindex $times 0] || $t > [lindex $times end]} { error "sample time $t outside the run" }
    set tp [lindex $times 0]
    set vp [lindex $values 0]
    foreach tn $times vn $values {
        if {$tn >= $t} {
            if {$tn == $tp} { return $vn }
            return [expr {$vp + ($vn - $vp) * ($t - $tp) / ($tn - $tp)}]
        }
        set tp $tn
        set vp $vn
    }
    return $vp
}

# Delay from each DIV edge's latest preceding DCO edge, averaged over the DIV
# edges. Every DIV edge must follow a DCO edge within the run.
proc loopmeasure::divider_delay {dco_edges div_edges} {
    if {![llength $div_edges]} { error "no DIV edges" }
    set sum 0.0
    foreach tdiv $div_edges {
        set latest {}
        foreach tdco $dco_edges {
            if {$tdco >= $tdiv} break
            set latest $tdco
        }
        if {$latest eq ""} { error "DIV edge at $tdiv has no DCO edge before it" }
        set sum [expr {$sum + $tdiv - $latest}]
    }
    return [expr {$sum / [llength $div_edges]}]
}

# Largest distance of a measured edge from its expected time, edges taken in
# order. The counts must agree.
proc loopmeasure::edge_error {measured expected} {
    if {[llength $measured] != [llength $expected]} {
        error "[llength $measured] edges measured for [llength $expected] expected"
    }
    if {![llength $expected]} { error "no edges" }
    set worst 0.0
    foreach t $measured e $expected {
        if {![string is double -strict $t] || ![string is double -strict $e]} { error "not a number among the edges" }
        set worst [expr {max($worst, abs($t - $e))}]
    }
    return $worst
}

# DIV periods that do not hold exactly MODULUS DCO rising edges, counted from
# each DIV rising edge to the next.
proc loopmeasure::count_errors {dco_edges div_edges modulus} {
    if {[llength $div_edges] < 2} { error "fewer than two DIV edges" }
    if {![llength $dco_edges] || [lindex $dco_edges 0] > [lindex $div_edges 0] || [lindex $dco_edges end] < [lindex $div_edges end]} {
        error "the DCO edges do not span the DIV edges"
    }
    set errors 0
    foreach start [lrange $div_edges 0 end-1] stop [lrange $div_edges 1 end] {
        set count 0
        foreach tdco $dco_edges {
            if {$tdco >= $start && $tdco < $stop} { incr count }
        }
        if {$count != $modulus} { incr errors }
    }
    return $errors
}

# Cycles whose captured code moved and whose FINE update did not move the
# other way: a code rise means DIV came later, and a larger FINE slows the
# DCO, so FINE must fall. Cycles where the code held are the dead zone and
# are not judged. Returns {errors judged}.
proc loopmeasure::sign_errors {codes before after} {
    if {[llength $codes] != [llength $before] || [llength $codes] != [llength $after]} {
        error "codes and FINE values differ in count"
    }
    if {[llength $codes] < 2} { error "fewer than two cycles" }
    foreach x [concat $codes $before $after] {
        if {![string is double -strict $x]} { error "not a number: $x" }
    }
    set errors 0
    set judged 0
    for {set k 1} {$k < [llength $codes]} {incr k} {
        set moved [expr {round([lindex $codes $k]) - round([lindex $codes $k-1])}]
        if {$moved == 0} continue
        incr judged
        set update [expr {round([lindex $after $k]) - round([lindex $before $k])}]
        if {$update == 0 || ($update > 0) == ($moved > 0)} { incr errors }
    }
    return [list $errors $judged]
}

# Largest difference of two phase-error responses, each taken from its own
# fixed reference, as a percentage of the first response's initial error.
proc loopmeasure::response_error {measured model measured_reference model_reference} {
    if {[llength $measured] != [llength $model]} {
        error "[llength $measured] measured cycles for [llength $model] model cycles"
    }
    if {![llength $measured]} { error "no cycles to compare" }
    foreach x [concat $measured $model [list $measured_reference $model_reference]] {
        if {![string is double -strict $x] || [string match -nocase *n* $x]} { error "not a number: $x" }
    }
    set initial [expr {[lindex $measured 0] - $measured_reference}]
    if {$initial == 0} { error "the measured response has no initial error" }
    set worst 0.0
    foreach a $measured b $model {
        set worst [expr {max($worst, abs(($a - $measured_reference) - ($b - $model_reference)))}]
    }
    return [expr {100.0 * $worst / abs($initial)}]
}

# TDC step as the inverse slope of a least-squares line of the codes on
# their lags, over the cycles whose code lies inside the window.
proc loopmeasure::code_step {codes lags top} {
    if {[llength $codes] != [llength $lags]} { error "[llength $codes] codes for [llength $lags] lags" }
    set points {}
    foreach code $codes lag $lags {
        if {![string is double -strict $code] || ![string is double -strict $lag]} { error "not a number among the codes and lags" }
        if {$code > 0 && $code < $top} { lappend points [list $lag $code] }
    }
    set n [llength $points]
    if {$n < 3} { error "only $n codes inside the window" }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set spread [expr {$n * $sxx - $sx * $sx}]
    if {$spread <= 1e-9 * $n * $sxx} { error "the lags inside the window do not vary" }
    set slope [expr {($n * $sxy - $sx * $sy) / $spread}]
    if {$slope <= 0} { error "the codes do not rise with the lag" }
    return [expr {1.0 / $slope}]
}
