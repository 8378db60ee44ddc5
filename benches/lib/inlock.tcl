namespace eval inlock {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable target_ghz 6.4
    variable modulus 16
    variable trim 16
    variable lock_code 42
    variable settle 2
    variable ref_period 2.5e-9
    variable ref_edge 20e-12
    variable ref_high 1.23e-9
}

# PRESETS AND START

# Band and fine code for the target on the DCO with its real loads, and the
# DLL's lock point from a second worker in a folder of its own, side by side.
# The whole loop started in lock costs about 45 CPU minutes a bench, so
# refloss and mux run at tt alone and fail plainly at the other corners,
# where their rows stay open.
proc inlock::typical_only {bench} {
    set corner [spicerun::setting corner]
    if {$corner ne "tt"} {
        puts stderr "$bench: the whole loop started in lock runs at tt only; it is not run at $corner"
        exit 1
    }
}

proc inlock::presets {} {
    variable root
    variable target_ghz
    variable modulus
    variable trim
    set dir [spicerun::setting dir]
    set ::env(SIGNOFF_DIR) [file join $dir dll]
    set worker [open "|[list tclsh [file join $root benches lib dll_point.tcl] $trim] 2>@1" r]
    set ::env(SIGNOFF_DIR) $dir

    if {[catch {kadra::band_search $target_ghz $modulus} found]} {
        catch {exec kill {*}[pid $worker]}
        catch {close $worker}
        error $found
    }
    lassign $found band fine

    set answer [read $worker]
    if {[catch {close $worker} message]} { error "DLL lock point search failed: $answer $message" }
    set vctrl [lindex [split [string trim $answer] \n] end]
    if {![string is double -strict $vctrl]} { error "DLL lock point search gave '$vctrl'" }

    spicerun::figure preset_band $band
    spicerun::figure preset_fine $fine
    spicerun::figure preset_vctrl_v [format %.4f $vctrl]
    return [dict create band $band fine $fine vctrl $vctrl]
}

# Compiles the logic started in phase lock at the preset codes, with any
# further wrapper parameters (the scripted register writes).
proc inlock::logic {dir band fine {extra {}}} {
    variable modulus
    variable trim
    if {"PRESET_LOCK" ni $cosim::parameters} {
        error "the co-simulated logic has no PRESET_LOCK parameter, so it cannot start in lock"
    }
    set params [list PRESET_LOCK 1 BAND_RESET $band FINE_RESET $fine DIVN_RESET $modulus TRIM_RESET $trim]
    return [cosim::build $dir [concat $params $extra]]
}

# Status outputs of the logic that a bench probes must exist as nodes.
proc inlock::require_outputs {names} {
    set outputs [cosim::output_nodes]
    foreach name $names {
        if {$name ni $outputs} { error "the co-simulated logic has no output node $name" }
    }
}

# The whole loop in lock at the corner: presets, the macro's operating point
# at them, the compiled logic and the time of the first REF edge. REF runs
# SETTLE cycles with the logic in reset, because the first conversion after
# the start reads no code, and DIV lags the first REF edge after the release
# by the lock code's nominal lag.
proc inlock::start {{extra {}}} {
    variable modulus
    variable trim
    variable lock_code
    variable settle
    variable ref_period
    set dir [spicerun::folder]
    set kadra::includes "[spicerun::preamble divider tdc kadra_analog]$kadra::options"
    set kadra::ring_node $kadra::transistor_ring_node

    set state [presets]
    set initial "v(Xana.vctrl)=[dict get $state vctrl]"
    set start [kadra::operating_point [dict get $state band] [dict get $state fine] $modulus $trim $initial]
    set vvp [logic $dir [dict get $state band] [dict get $state fine] $extra]
    set tref0 [kadra::place_reference $vvp $initial $lock_code 0 $settle $start]

    dict set state initial $initial
    dict set state start $start
    dict set state vvp $vvp
    dict set state first_edge [expr {$tref0 - $settle * $ref_period}]
    return $state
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
    append text ".tran 1p [format %.5e $tstop] 0 [kadra::step] uic\n"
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
