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

# Fine span of one band as a percentage of its centre frequency.
proc dco::fine_span {table band} {
    check_table $table
    if {$band < 0 || $band >= [llength $table]} { error "no band $band in table" }
    lassign [lindex $table $band] high low
    return [expr {200.0 * ($high - $low) / ($high + $low)}]
}
