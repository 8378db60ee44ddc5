set inlock_dir [file dirname [file normalize [info script]]]
foreach library {spicerun loopmeasure cosim kadra presets} {
    source [file join $inlock_dir $library.tcl]
}
unset inlock_dir library

namespace eval inlock {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable target_ghz 6.4
    variable modulus 16
    variable lock_code 42
    variable settle 1
    variable ref_period 2.5e-9
    variable ref_edge 20e-12
    variable ref_high 1.23e-9
    variable edge_tolerance 2e-12
}

# BENCH START

# Stops a bench before the presets when the co-simulated logic lacks a
# wrapper parameter or a status output that it needs, and returns the run
# folder.
proc inlock::open_bench {parameters outputs} {
    foreach name [concat PRESET_LOCK $parameters] {
        if {$name ni $cosim::parameters} { error "the co-simulated logic has no $name parameter" }
    }
    set nodes [cosim::output_nodes]
    foreach name $outputs {
        if {$name ni $nodes} { error "the co-simulated logic has no output node $name" }
    }
    return [spicerun::folder]
}

# Compiles the logic started in phase lock at the preset codes and gain
# multiplier, with any further wrapper parameters (the scripted register
# writes).
proc inlock::logic {dir band fine trim multiplier {extra {}}} {
    variable modulus
    if {"PRESET_LOCK" ni $cosim::parameters} {
        error "the co-simulated logic has no PRESET_LOCK parameter, so it cannot start in lock"
    }
    set params [list PRESET_LOCK 1 BAND_RESET $band FINE_RESET $fine DIVN_RESET $modulus TRIM_RESET $trim \
        MULTIPLIER_RESET $multiplier]
    return [cosim::build $dir [concat $params $extra]]
}

# The whole loop in lock at the corner: presets, the macro's operating point
# at them, the compiled logic and the time of the first REF edge. REF runs
# SETTLE cycles with the logic in reset, because the first conversion after
# the start reads no code, and DIV lags the first REF edge after the release
# by the lock code's nominal lag.
proc inlock::start {{extra {}}} {
    variable modulus
    variable lock_code
    variable settle
    variable ref_period
    set dir [spicerun::folder]
    set kadra::includes "[spicerun::preamble divider tdc kadra_analog]$kadra::options"
    set kadra::ring_node $kadra::transistor_ring_node

    set state [presets::corner]
    dict with state {}
    set initial "v(Xana.vctrl)=$vctrl"
    set start [kadra::operating_point $band $fine $modulus $trim $initial]
    set multiplier [presets::multiplier $fit $tau1 $modulus]
    spicerun::figure preset_multiplier $multiplier
    set vvp [logic $dir $band $fine $trim $multiplier $extra]
    set tref0 [kadra::reference_time $div_edges [expr {$lock_code * $kadra::step_ps * 1e-12}] $settle]

    dict set state initial $initial
    dict set state start $start
    dict set state vvp $vvp
    dict set state multiplier $multiplier
    dict set state tref0 $tref0
    dict set state first_edge [expr {$tref0 - $settle * $ref_period}]
    return $state
}

# DIV edges of the main run against the free run's, up to the first FINE
# update after the first REF edge that the filter acts on.
proc inlock::check_edges {state times div} {
    variable edge_tolerance
    variable ref_period
    set edges [loopmeasure::crossings $times $div [expr {[spicerun::setting vdd] / 2.0}] rise]
    set until [expr {[dict get $state tref0] + $kadra::update_cycles * $ref_period}]
    set distance [kadra::edge_distance [dict get $state div_edges] $edges $until]
    spicerun::figure preset_edge_error_ps [format %.3f [expr {$distance * 1e12}]]
    if {$distance > $edge_tolerance} {
        error "DIV edges moved [format %.2f [expr {$distance * 1e12}]] ps from the preset's free run, so the preset does not fit this circuit"
    }
}

# Rising edges of REF, COUNT of them every reference period from FIRST.
proc inlock::reference_edges {first count} {
    variable ref_period
    set edges {}
    for {set k 0} {$k < $count} {incr k} { lappend edges [expr {$first + $k * $ref_period}] }
    return $edges
}

# DECK

# REF as a piecewise-linear source with 20 ps edges centred on EDGES, which
# stays low after the last one.
proc inlock::reference_source {edges} {
    variable ref_edge
    variable ref_high
    set half [expr {$ref_edge / 2}]
    set points [list 0 0]
    foreach t $edges {
        foreach {time level} [list [expr {$t - $half}] 0 [expr {$t + $half}] {{vdd}} \
                [expr {$t + $half + $ref_high}] {{vdd}} [expr {$t + 3 * $half + $ref_high}] 0] {
            lappend points [format %.5e $time] $level
        }
    }
    return "Vref ref_drive 0 pwl([join $points { }])\nRref ref_drive ref $kadra::source_ohms\n"
}

# The whole macro with the logic co-simulated, started from the operating
# point in START. Reset is released 0.5 ns before the first REF edge that
# the logic counts, after the last capture edge in reset, and every node of
# PROBES is written to NAME.txt.
proc inlock::deck {state edges tstop name probes} {
    variable settle
    variable ref_period
    set dir [spicerun::setting dir]
    set text "KADRA whole loop started in lock\n$kadra::includes"
    append text "Vdd vdd 0 {vdd}\n"

    # REFERENCE AND RESET
    append text [reference_source $edges]
    set release [expr {[dict get $state first_edge] + $settle * $ref_period - 0.5e-9}]
    append text "Vreset rst_n 0 pwl(0 0 [format %.5e $release] 0 [format %.5e [expr {$release + 10e-12}]] {vdd})\n"

    # LOGIC AND MACRO
    append text [cosim::netlist [dict get $state vvp]]
    append text [kadra::macro_text]

    # PROBES
    append text "Bcode code 0 V = ([join [lmap m [kadra::range 84] { set m v(q$m) }] +])/{vdd}\n"

    append text ".include [dict get $state start]\n"
    append text ".option method=trap\n"
    append text ".tran 1p [format %.9e $tstop] 0 [kadra::step loop_step]\n"
    append text ".control\nsave $probes\nrun\nrusage everything\n"
    append text "wrdata [file join $dir $name.txt] $probes\n"
    append text ".endc\n.end\n"
    return $text
}

proc inlock::fine_probes {} {
    return [lmap i {8 7 6 5 4 3 2 1 0} { set i v(fine$i) }]
}

# Columns of a wrdata file by the names given, time first.
proc inlock::columns {path names} {
    set table [spicerun::read_table $path]
    if {[llength $table] != [llength $names] + 1} {
        error "$path holds [expr {[llength $table] - 1}] vectors, not [llength $names]"
    }
    set result [dict create time [lindex $table 0]]
    foreach name $names column [lrange $table 1 end] { dict set result $name $column }
    return $result
}

# MEASUREMENTS

proc inlock::check_wave {times values} {
    if {[llength $times] != [llength $values]} { error "[llength $times] times for [llength $values] values" }
    if {[llength $times] < 2} { error "fewer than two samples" }
    set last ""
    foreach time $times value $values {
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            error "not a number among the samples: $time $value"
        }
        if {$last ne "" && $time < $last} { error "time falls at $time" }
        set last $time
    }
}

# Reference periods from the first missing REF rising edge (one period after
# the last of REF_EDGES) to the first rising crossing of the flag. From the
# first REF edge on, the flag must not rise before the missing edge, even
# once. Before it the logic's outputs are still leaving reset.
proc inlock::flag_delay {ref_edges times flag level period} {
    check_wave $times $flag
    if {[llength $ref_edges] < 2} { error "fewer than two REF edges" }
    if {$period <= 0} { error "the reference period must be positive" }
    foreach a [lrange $ref_edges 0 end-1] b [lrange $ref_edges 1 end] {
        if {abs($b - $a - $period) > 0.02 * $period} { error "REF edges at $a and $b are not one period apart" }
    }
    set last [lindex $ref_edges end]
    set rises [loopmeasure::crossings $times $flag $level rise]
    foreach rise $rises {
        if {$rise > [lindex $ref_edges 0] && $rise <= $last} { error "the flag rose at $rise, while REF ran" }
    }
    if {[loopmeasure::sample $times $flag $last] >= $level} { error "the flag is already high at the last REF edge" }
    set missing [expr {$last + $period}]
    foreach rise $rises {
        if {$rise <= $last} continue
        if {$rise < $missing} { error "the flag rose at $rise, before the first missing REF edge at $missing" }
        return [expr {($rise - $missing) / $period}]
    }
    error "the flag never rose after the last REF edge at $last"
}

# Shortest high or low phase that lies wholly inside one of WINDOWS, a list
# of {from to} pairs. Returns {phase start}.
proc inlock::shortest_phase {times values level windows} {
    check_wave $times $values
    if {![llength $windows]} { error "no window" }
    set edges {}
    foreach time [loopmeasure::crossings $times $values $level rise] { lappend edges [list $time rise] }
    foreach time [loopmeasure::crossings $times $values $level fall] { lappend edges [list $time fall] }
    set edges [lsort -real -index 0 $edges]

    set shortest {}
    foreach window $windows {
        lassign $window from to
        if {![string is double -strict $from] || ![string is double -strict $to] || $to <= $from} {
            error "window '$window' is not a pair of rising times"
        }
        set inside [lmap edge $edges {
            if {[lindex $edge 0] < $from || [lindex $edge 0] > $to} continue
            set edge
        }]
        if {[llength $inside] < 2} { error "fewer than two crossings between $from and $to" }
        foreach a [lrange $inside 0 end-1] b [lrange $inside 1 end] {
            if {[lindex $a 1] eq [lindex $b 1]} { error "two [lindex $a 1] crossings in a row at [lindex $b 0]" }
            set phase [expr {[lindex $b 0] - [lindex $a 0]}]
            if {$shortest eq "" || $phase < [lindex $shortest 0]} { set shortest [list $phase [lindex $a 0]] }
        }
    }
    return $shortest
}

# Mean frequency from the rising crossings between FROM and TO, taken over
# whole cycles. At least MINIMUM cycles are needed.
proc inlock::frequency {times values level from to {minimum 4}} {
    check_wave $times $values
    if {$to <= $from} { error "empty window from $from to $to" }
    set edges [lmap t [loopmeasure::crossings $times $values $level rise] {
        if {$t < $from || $t > $to} continue
        set t
    }]
    set cycles [expr {[llength $edges] - 1}]
    if {$cycles < $minimum} { error "only $cycles cycles between $from and $to" }
    return [expr {$cycles / ([lindex $edges end] - [lindex $edges 0])}]
}

proc inlock::shift_ppm {before after} {
    foreach value [list $before $after] {
        if {![string is double -strict $value] || $value <= 0} { error "frequency '$value' is not positive" }
    }
    return [expr {($after / $before - 1.0) * 1e6}]
}

# Code from bit waveforms, most significant first, at every sample. A bit
# between 20 and 80 % of the supply is read as the level it is nearer.
proc inlock::codes {bits level} {
    if {![llength $bits]} { error "no bits" }
    set count [llength [lindex $bits 0]]
    set codes [lrepeat $count 0]
    foreach bit $bits {
        if {[llength $bit] != $count} { error "bit waveforms differ in length" }
        set index 0
        foreach value $bit {
            if {![string is double -strict $value]} { error "not a number among the bits: $value" }
            lset codes $index [expr {2 * [lindex $codes $index] + ($value >= $level)}]
            incr index
        }
    }
    return $codes
}

# Code at the start of the window and the number of times it changes inside.
proc inlock::code_changes {times codes from to} {
    check_wave $times $codes
    if {$to <= $from} { error "empty window from $from to $to" }
    set held {}
    set changes 0
    foreach time $times code $codes {
        if {$time < $from || $time > $to} continue
        if {$held eq ""} {
            set held $code
        } elseif {$code != $previous} {
            incr changes
        }
        set previous $code
    }
    if {$held eq ""} { error "no sample between $from and $to" }
    return [list $held $changes]
}

# 1 when the output did not end on the selected clock: fewer than two rising
# edges between FROM and TO, a period off the clock's by more than 5 %, or the
# mux state wrong at TO. MODE is ref or dco.
proc inlock::switch_error {times output state level from to mode period} {
    check_wave $times $output
    check_wave $times $state
    if {$mode ni {ref dco}} { error "mode must be ref or dco, not '$mode'" }
    if {$period <= 0} { error "the clock period must be positive" }
    set edges [lmap t [loopmeasure::crossings $times $output $level rise] {
        if {$t < $from || $t > $to} continue
        set t
    }]
    if {[llength $edges] < 2} { return 1 }
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        if {abs(($b - $a) / $period - 1.0) > 0.05} { return 1 }
    }
    set high [expr {[loopmeasure::sample $times $state $to] >= $level}]
    return [expr {$high != ($mode eq "ref")}]
}
