namespace eval cost {}

# CPU minutes of this process and of every child it has waited for (ngspice
# runs, workers and their own children), from /proc.
proc cost::cpu_minutes {} {
    set in [open /proc/self/stat r]
    set text [read $in]
    close $in
    if {![regexp {\)\s+(.*)$} $text -> rest]} { error "unreadable /proc/self/stat" }
    set fields [regexp -all -inline {\S+} $rest]
    set ticks 0
    foreach index {11 12 13 14} {
        set value [lindex $fields $index]
        if {![string is integer -strict $value]} { error "no CPU time at field [expr {$index + 3}] of /proc/self/stat" }
        incr ticks $value
    }
    return [expr {$ticks / double([exec getconf CLK_TCK]) / 60.0}]
}

proc cost::report {} {
    puts "bench_cpu_minutes = [format %.2f [cpu_minutes]]"
}

# Runs, time points and ngspice CPU seconds of each part of a bench, from a
# dict part -> {runs points seconds}, and their total in minutes.
proc cost::parts {costs} {
    set total 0.0
    dict for {part cost} $costs {
        foreach key {runs points seconds} {
            if {![string is double -strict [dict get $cost $key]]} { error "cost of $part has no number for $key" }
        }
        puts "cost_${part}_runs = [dict get $cost runs]"
        puts "cost_${part}_points = [dict get $cost points]"
        puts "cost_${part}_cpu_s = [format %.1f [dict get $cost seconds]]"
        set total [expr {$total + [dict get $cost seconds]}]
    }
    puts "ngspice_cpu_min = [format %.2f [expr {$total / 60.0}]]"
}
