namespace eval dco {}

# Times at which values cross threshold going up, linearly interpolated.
proc dco::rising_crossings {times values threshold} {
    if {[llength $times] != [llength $values]} { error "time and value columns differ in length" }
    if {[llength $times] < 2} { error "waveform has fewer than two points" }
    set crossings {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            error "not a number in waveform: $time $value"
        }
        if {$time < $previous_time} { error "time goes backwards at $time" }
        if {$previous_value < $threshold && $value >= $threshold} {
            set fraction [expr {($threshold - $previous_value) / ($value - $previous_value)}]
            lappend crossings [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $crossings
}

proc dco::falling_crossings {times values threshold} {
    return [rising_crossings $times [lmap value $values { expr {-$value} }] [expr {-$threshold}]]
}

# Shortest high phase, shortest low phase and mean duty in percent over the
# whole cycles between from and to, from crossings of threshold. A phase cut
# by either end of the window is left out.
proc dco::phases {times values threshold from to {cycles 4}} {
    set edges {}
    foreach time [rising_crossings $times $values $threshold] {
        if {$time >= $from && $time <= $to} { lappend edges [list $time rise] }
    }
    foreach time [falling_crossings $times $values $threshold] {
        if {$time >= $from && $time <= $to} { lappend edges [list $time fall] }
    }
    set edges [lsort -real -index 0 $edges]
    while {[llength $edges] && [lindex $edges 0 1] ne "rise"} { set edges [lrange $edges 1 end] }
    set highs {}
    set lows {}
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        if {[lindex $a 1] eq [lindex $b 1]} { error "two [lindex $a 1] crossings in a row at [lindex $b 0]" }
        set phase [expr {[lindex $b 0] - [lindex $a 0]}]
        if {[lindex $a 1] eq "rise"} { lappend highs $phase } else { lappend lows $phase }
    }
    set count [expr {min([llength $highs], [llength $lows])}]
    if {$count < $cycles} {
        error "only $count whole cycles between [format %.4g $from] s and [format %.4g $to] s, $cycles wanted"
    }

    # Duty from whole cycles only, each a high phase and the low phase after it
    set high_sum [tcl::mathop::+ {*}[lrange $highs 0 [expr {$count - 1}]]]
    set low_sum [tcl::mathop::+ {*}[lrange $lows 0 [expr {$count - 1}]]]
    set duty [expr {100.0 * $high_sum / ($high_sum + $low_sum)}]
    return [list [tcl::mathfunc::min {*}$highs] [tcl::mathfunc::min {*}$lows] $duty]
}

# Mean frequency over the whole cycles between from and to, in Hz. Fewer than
# cycles whole cycles in the window is an error, never a guess.
proc dco::frequency {times values threshold from to {cycles 8}} {
    set edges {}
    foreach time [rising_crossings $times $values $threshold] {
        if {$time >= $from && $time <= $to} { lappend edges $time }
    }
    set count [expr {[llength $edges] - 1}]
    if {$count < $cycles} {
        error "only $count cycles between [format %.4g $from] s and [format %.4g $to] s, $cycles wanted"
    }
    return [expr {$count / ([lindex $edges end] - [lindex $edges 0])}]
}

# Mean of a column between from and to, weighted by the time steps.
proc dco::average {times values from to} {
    set sum 0.0
    set span 0.0
    foreach time0 [lrange $times 0 end-1] time1 [lrange $times 1 end] \
            value0 [lrange $values 0 end-1] value1 [lrange $values 1 end] {
        if {$time0 < $from || $time1 > $to} { continue }
        set sum [expr {$sum + 0.5 * ($value0 + $value1) * ($time1 - $time0)}]
        set span [expr {$span + $time1 - $time0}]
    }
    if {$span <= 0.0} { error "no samples between $from and $to" }
    return [expr {$sum / $span}]
}

# CODE WAVEFORMS

# One bit of the band or fine code as a pwl source, for settings {band fine
# start ...} held one after another, each change taking edge seconds.
proc dco::bit_waveform {settings name bit vdd edge} {
    if {$name ni {band fine}} { error "no code named '$name'" }
    set points {}
    set previous {}
    foreach setting $settings {
        lassign $setting band fine start
        set code [expr {$name eq "band" ? $band : $fine}]
        set level [expr {(($code >> $bit) & 1) ? $vdd : 0.0}]
        if {$previous eq ""} {
            lappend points 0 $level
        } elseif {$level != $previous} {
            lappend points [format %.6g $start] $previous [format %.6g [expr {$start + $edge}]] $level
        }
        set previous $level
    }
    if {![llength $points]} { error "no settings for the $name code" }
    return "pwl([join $points])"
}

# BAND TABLE
# A table is a list indexed by BAND code of {f_fine0 f_fine511}, in any one unit.

proc dco::check_table {table} {
    if {[llength $table] < 2} { error "band table needs at least two bands" }
    set band 0
    foreach row $table {
        if {[llength $row] != 2} { error "band $band: expected two frequencies, got '$row'" }
        lassign $row high low
        if {![string is double -strict $high] || ![string is double -strict $low]} {
            error "band $band: not a number in '$row'"
        }
        if {$low <= 0 || $high <= $low} {
            error "band $band: fine code 511 must give a lower frequency than fine code 0 ($row)"
        }
        incr band
    }
}

# Least overlap of each band with the next in code order, as a percentage of the
# lower band's fine span. Returns {percent band} where band is the lower of the pair.
proc dco::overlap {table} {
    check_table $table
    set worst {}
    for {set band 0} {$band < [llength $table] - 1} {incr band} {
        lassign [lindex $table $band] high low
        set next_low [lindex $table [expr {$band + 1}] 1]
        set percent [expr {100.0 * ($high - $next_low) / ($high - $low)}]
        if {![llength $worst] || $percent < [lindex $worst 0]} {
            set worst [list $percent $band]
        }
    }
    return $worst
}

# Band whose fine-range centre lies nearest the target.
proc dco::nearest_band {table target} {
    check_table $table
    set best {}
    set band 0
    foreach row $table {
        lassign $row high low
        set distance [expr {abs(0.5 * ($high + $low) - $target)}]
        if {![llength $best] || $distance < [lindex $best 1]} {
            set best [list $band $distance]
        }
        incr band
    }
    return [lindex $best 0]
}

# For each range that reaches the target, the band whose fine code for the
# target lies nearest mid-scale, as {band fine}. The fine code is interpolated
# linearly between the band's two ends.
proc dco::range_bands {table target per_range {fine_top 511}} {
    check_table $table
    set result {}
    for {set first 0} {$first < [llength $table]} {incr first $per_range} {
        set best {}
        for {set band $first} {$band < min($first + $per_range, [llength $table])} {incr band} {
            lassign [lindex $table $band] high low
            if {$target > $high || $target < $low} continue
            set fine [expr {round($fine_top * ($high - $target) / ($high - $low))}]
            set distance [expr {abs($fine - $fine_top / 2.0)}]
            if {![llength $best] || $distance < [lindex $best 2]} {
                set best [list $band $fine $distance]
            }
        }
        if {[llength $best]} { lappend result [lrange $best 0 1] }
    }
    if {![llength $result]} { error "no band reaches $target" }
    return $result
}

# Worst of several {high low duty} results: the shortest high phase, the
# shortest low phase and the duty furthest from 50 %.
proc dco::worst_phases {results} {
    if {![llength $results]} { error "no phases to compare" }
    set worst {}
    foreach result $results {
        if {[llength $result] != 3} { error "expected high, low and duty, got '$result'" }
        foreach value $result {
            if {![string is double -strict $value]} { error "not a number in '$result'" }
        }
        if {![llength $worst]} {
            set worst $result
            continue
        }
        lassign $result high low duty
        lassign $worst worst_high worst_low worst_duty
        set worst [list [expr {min($high, $worst_high)}] [expr {min($low, $worst_low)}] \
            [expr {abs($duty - 50) > abs($worst_duty - 50) ? $duty : $worst_duty}]]
    }
    return $worst
}

# Fine span of one band as a percentage of its centre frequency.
proc dco::fine_span {table band} {
    check_table $table
    if {$band < 0 || $band >= [llength $table]} { error "no band $band in table" }
    lassign [lindex $table $band] high low
    return [expr {200.0 * ($high - $low) / ($high + $low)}]
}

# STAND-IN
# Duty of dco_out in percent at 6.4 GHz on the divider and mux loads, typed in
# from the dco bench's duty_pct (the duty furthest from 50 % over the ranges
# that reach 6.4 GHz) in its signoff sim runs: band 68 at tt, band 110 at ss
# and band 18 at ff. Change it whenever those runs move.
namespace eval dco {
    variable duty {tt 51.81 ss 54.10 ff 46.41}
}

# Pulse source behind 2 kOhm in place of dco_out, at the corner's duty. With
# equal edges a pulse is high for its width plus one edge at half supply.
proc dco::stand_in {node frequency corner {delay 0}} {
    variable duty
    if {![dict exists $duty $corner]} { error "no DCO duty for corner $corner" }
    if {![string is double -strict $frequency] || $frequency <= 0} { error "bad stand-in frequency '$frequency'" }
    set period [expr {1.0 / $frequency}]
    set edge [expr {min(15e-12, $period / 6.0)}]
    set width [expr {[dict get $duty $corner] / 100.0 * $period - $edge}]
    set numbers [lmap value [list $delay $edge $edge $width $period] { format %.6g $value }]
    return "Vstand_in ${node}_source 0 pulse(0 {vdd} [join $numbers])\nRstand_in ${node}_source $node 2k\n"
}
