namespace eval divider {}

proc divider::number {value what} {
    if {![string is double -strict $value]} { error "$what is not a number: '$value'" }
    return $value
}

# Both lists must be numeric and of equal length, and time must never fall.
# Repeated times are accepted because ngspice prints ten digits and can take
# several steps within the last one.
proc divider::check_wave {times values} {
    if {[llength $times] < 2} { error "waveform has fewer than two points" }
    if {[llength $times] != [llength $values]} {
        error "waveform has [llength $times] times and [llength $values] values"
    }
    set last ""
    foreach time $times value $values {
        number $time "time"
        number $value "sample"
        if {$last ne "" && $time < $last} { error "time falls at $time" }
        set last $time
    }
}

# Times where the waveform crosses level in the given direction, interpolated.
proc divider::crossings {times values level edge} {
    check_wave $times $values
    number $level "level"
    if {$edge ni {rise fall}} { error "edge must be rise or fall, not '$edge'" }
    set result {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set up [expr {$previous < $level && $value >= $level}]
        set down [expr {$previous >= $level && $value < $level}]
        if {($edge eq "rise" && $up) || ($edge eq "fall" && $down)} {
            set fraction [expr {($level - $previous) / double($value - $previous)}]
            lappend result [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    return $result
}

proc divider::differences {list} {
    set result {}
    foreach a [lrange $list 0 end-1] b [lrange $list 1 end] {
        lappend result [expr {$b - $a}]
    }
    return $result
}

proc divider::value_at {times values time} {
    check_wave $times $values
    number $time "time"
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time is outside the waveform"
    }
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index >= [llength $times] - 1} { return [lindex $values end] }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Modulus from bit voltages, most significant first. A bit between 20 and 80 %
# of the supply is neither level and stops the measurement.
proc divider::modulus {bits supply} {
    if {![llength $bits]} { error "no modulus bits" }
    set result 0
    foreach bit $bits {
        number $bit "modulus bit"
        if {$bit > 0.2 * $supply && $bit < 0.8 * $supply} { error "modulus bit at $bit V is neither level" }
        set result [expr {2 * $result + ($bit >= 0.5 * $supply)}]
    }
    return $result
}

# Input clock edges within each output period, counted from one output edge
# up to but not including the next. Both lists are times in rising order.
proc divider::cycle_counts {edges clock_edges} {
    if {[llength $edges] < 2} { error "fewer than two output edges" }
    foreach list [list $edges $clock_edges] what {"output edge" "clock edge"} {
        set last ""
        foreach time $list {
            number $time $what
            if {$last ne "" && $time < $last} { error "${what}s out of order at $time" }
            set last $time
        }
    }
    if {![llength $clock_edges] || [lindex $clock_edges end] < [lindex $edges end]} {
        error "the clock edges end before the last output edge"
    }
    set counts {}
    foreach start [lrange $edges 0 end-1] end [lrange $edges 1 end] {
        set count 0
        foreach time $clock_edges {
            if {$time >= $start && $time < $end} { incr count }
        }
        lappend counts $count
    }
    return $counts
}

# Periods that are not their expected number of input periods within a quarter.
proc divider::period_errors {periods expected unit} {
    if {![llength $periods]} { error "no periods to check" }
    if {[llength $periods] != [llength $expected]} {
        error "[llength $periods] periods against [llength $expected] expected counts"
    }
    number $unit "input period"
    if {$unit <= 0} { error "input period must be positive" }
    set errors 0
    foreach period $periods count $expected {
        number $period "period"
        number $count "expected count"
        if {abs($period / $unit - $count) > 0.25} { incr errors }
    }
    return $errors
}

# Shortest high or low phase between consecutive crossings of level. The
# phases before the first and after the last crossing are incomplete and left out.
proc divider::shortest_phase {times values level} {
    set edges {}
    foreach time [crossings $times $values $level rise] { lappend edges [list $time rise] }
    foreach time [crossings $times $values $level fall] { lappend edges [list $time fall] }
    set edges [lsort -real -index 0 $edges]
    if {[llength $edges] < 2} { error "fewer than two crossings of $level" }
    set shortest ""
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        if {[lindex $a 1] eq [lindex $b 1]} { error "two [lindex $a 1] crossings in a row at [lindex $b 0]" }
        set phase [expr {[lindex $b 0] - [lindex $a 0]}]
        if {$shortest eq "" || $phase < $shortest} { set shortest $phase }
    }
    return $shortest
}

# Trapezoidal mean of the waveform between two times.
proc divider::mean {times values from to} {
    check_wave $times $values
    if {$to <= $from} { error "empty averaging window" }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} { error "averaging window outside the waveform" }
    set area 0.0
    set previous_time $from
    set previous [value_at $times $values $from]
    foreach time $times value $values {
        if {$time <= $from} { continue }
        if {$time >= $to} { break }
        set area [expr {$area + 0.5 * ($value + $previous) * ($time - $previous_time)}]
        set previous_time $time
        set previous $value
    }
    set last [value_at $times $values $to]
    set area [expr {$area + 0.5 * ($last + $previous) * ($to - $previous_time)}]
    return [expr {$area / ($to - $from)}]
}

# Columns of a wrdata file with the names given, time first.
proc divider::columns {path names} {
    set table [spicerun::read_table $path]
    if {[llength $table] != [llength $names] + 1} {
        error "$path has [expr {[llength $table] - 1}] vectors, expected [llength $names]"
    }
    set result [dict create time [lindex $table 0]]
    foreach name $names column [lrange $table 1 end] { dict set result $name $column }
    return $result
}

# A bisection between a passing low and a failing high frequency can stop once
# the bracket is no wider than resolution and lies wholly on one side of limit.
proc divider::search_done {low high limit resolution} {
    foreach value [list $low $high $limit $resolution] what {"low end" "high end" "limit" "resolution"} {
        number $value $what
    }
    if {$high <= $low} { error "search bracket is empty: $low to $high" }
    if {$resolution <= 0} { error "resolution must be positive" }
    if {$high - $low > $resolution} { return 0 }
    return [expr {$low >= $limit || $high <= $limit}]
}

proc divider::whole {value what} {
    if {![string is integer -strict $value] || [scan $value %d] < 1} {
        error "$what is not a positive whole number: '$value'"
    }
    return [scan $value %d]
}

# Whether the moduli hold the pattern as consecutive periods.
proc divider::applied {moduli pattern} {
    if {![llength $pattern]} { error "empty modulus pattern" }
    set moduli [lmap value $moduli { whole $value "modulus" }]
    set pattern [lmap value $pattern { whole $value "pattern modulus" }]
    set length [llength $pattern]
    for {set k 0} {$k + $length <= [llength $moduli]} {incr k} {
        if {[lrange $moduli $k [expr {$k + $length - 1}]] eq $pattern} { return 1 }
    }
    return 0
}

# A try at a held modulus passes when the output's periods after the first,
# which covers start-up, number at least three and the last three are each
# the modulus in input periods. A divider that stops toggling leaves too few
# periods, and that is a failed try rather than an error.
proc divider::holds_count {edges modulus unit} {
    set modulus [whole $modulus "modulus"]
    set last ""
    foreach edge $edges {
        number $edge "output edge"
        if {$last ne "" && $edge < $last} { error "output edges out of order at $edge" }
        set last $edge
    }
    set periods [lrange [differences $edges] 1 end]
    if {[llength $periods] < 3} { return 0 }
    return [expr {[period_errors [lrange $periods end-2 end] [lrepeat 3 $modulus] $unit] == 0}]
}

# Modulus whose search gave the lowest frequency, the first one listed on a
# tie. The results are modulus and frequency pairs.
proc divider::slowest {results} {
    if {![llength $results]} { error "no search results" }
    if {[llength $results] % 2} { error "search results are not modulus and frequency pairs" }
    set worst ""
    foreach {modulus frequency} $results {
        set modulus [whole $modulus "searched modulus"]
        number $frequency "highest frequency at N = $modulus"
        if {$worst eq "" || $frequency < $lowest} {
            set worst $modulus
            set lowest $frequency
        }
    }
    return $worst
}
