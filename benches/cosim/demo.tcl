namespace eval demo {
    variable here [file dirname [file normalize [info script]]]
    variable period    2.5e-9
    variable first     5e-9      ;# first REF rising edge
    variable step_edge 4         ;# REF edge whose conversion steps the code
    variable codes     {42 52}   ;# code before and from that edge
    variable vdd       0.7
}
source [file join $demo::here .. lib spicerun.tcl]
source [file join $demo::here .. lib cosim.tcl]
source [file join $demo::here .. lib loopmeasure.tcl]

# STIMULUS
# REF and the fake TDC code come from sources with 20 ps edges. Bit m of the
# code is high from 0.3 ns after REF rising to 0.4 ns after REF falling while
# the code exceeds m, as the latch matrix gives it.
proc demo::deck {vvp} {
    variable period
    variable first
    variable step_edge
    variable codes
    variable vdd
    lassign $codes before after

    set half  [expr {$period / 2}]
    set width [expr {$half + 0.1e-9 - 20e-12}]
    set step_time [expr {$first + $step_edge * $period}]

    set text "KADRA loop filter co-simulation demonstration\n"
    append text ".param vdd=$vdd\n"
    append text "vsupply vdd 0 {vdd}\n"
    append text "vref ref_source 0 PULSE(0 {vdd} $first 20p 20p [expr {$half - 20e-12}] $period)\n"
    append text "rref ref_source ref 2k\n"
    append text "vrst rst_n 0 PWL(0 0 3n 0 3.02n {vdd})\n"
    append text "vdiv div_clk 0 PULSE(0 {vdd} [expr {$first + 115e-12}] 20p 20p [expr {$half - 20e-12}] $period)\n"
    append text "vmux mux_state 0 0\n"

    for {set bit 0} {$bit < 84} {incr bit} {
        if {$bit < $before && $bit < $after} {
            set start [expr {$first + 0.3e-9}]
        } elseif {$bit < $after} {
            set start [expr {$step_time + 0.3e-9}]
        } elseif {$bit < $before} {
            error "demo code steps down, which this stimulus does not draw"
        } else {
            append text "vq$bit q$bit 0 0\n"
            continue
        }
        append text "vq$bit q$bit 0 PULSE(0 {vdd} $start 20p 20p $width $period)\n"
    }

    append text [cosim::netlist $vvp]

    set stop [expr {$step_time + 5 * $period}]
    set probes {v(ref)}
    for {set bit 0} {$bit < 9} {incr bit} { lappend probes v(fine$bit) }
    append text ".option method=trap\n"
    append text ".control\n"
    append text "tran 2p $stop 0 2p\n"
    append text "wrdata demo.txt [join $probes]\n"
    append text ".endc\n"
    append text ".end\n"
    return $text
}

# MEASUREMENT

# FINE code at every sample, from the voltages of fine0 to fine8.
proc demo::fine_codes {columns vdd} {
    if {[llength $columns] != 11} { error "expected time, ref and fine0 to fine8, got [llength $columns] columns" }
    # The waveform reader passes nan and inf, which compare as false.
    foreach column $columns {
        foreach value $column {
            if {!([string is double -strict $value] && $value == $value && abs($value) < 1e300)} {
                error "not a finite number in the waveform: $value"
            }
        }
    }
    set codes {}
    set count [llength [lindex $columns 0]]
    for {set index 0} {$index < $count} {incr index} {
        set code 0
        for {set bit 0} {$bit < 9} {incr bit} {
            if {[lindex $columns [expr {$bit + 2}] $index] > $vdd / 2} {
                incr code [expr {1 << $bit}]
            }
        }
        lappend codes $code
    }
    return $codes
}

# Figures from the waveform: the code before the step, the first codes after
# it on successive REF falling edges, and the delay from the REF rising edge
# of the stepped conversion to the first FINE change, in reference cycles.
proc demo::analyse {columns} {
    variable period
    variable step_edge
    variable vdd

    set times [lindex $columns 0]
    set codes [fine_codes $columns $vdd]
    set rises [loopmeasure::crossings $times [lindex $columns 1] [expr {$vdd / 2}] rise]
    set falls [loopmeasure::crossings $times [lindex $columns 1] [expr {$vdd / 2}] fall]
    if {[llength $rises] <= $step_edge} { error "REF has [llength $rises] rising edges, fewer than [expr {$step_edge + 1}]" }
    set step_time [lindex $rises $step_edge]

    set before ""
    set change ""
    foreach time $times code $codes {
        if {$time < $step_time} {
            set before $code
        } elseif {$code != $before} {
            set change $time
            break
        }
    }
    if {$before eq ""} { error "no sample before the stepped conversion" }
    if {$change eq ""} { error "FINE never changed after the stepped conversion" }

    # Codes 0.5 ns after each of the next three falling edges from the change
    set after {}
    foreach edge $falls {
        if {$edge < $change - 0.1e-9} { continue }
        set probe [expr {$edge + 0.5e-9}]
        foreach time $times code $codes {
            if {$time >= $probe} {
                lappend after $code
                break
            }
        }
        if {[llength $after] == 3} { break }
    }
    if {[llength $after] < 3} { error "fewer than three REF falling edges after the change" }

    return [dict create fine_before $before fine_after $after \
        delay_cycles [expr {($change - $step_time) / $period}]]
}

# Runs the deck in DIR, which stands in for the signoff run folder.
proc demo::run {dir} {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file normalize $dir]
    set status [catch {
        set vvp [cosim::build $dir {PRESET_LOCK 1}]
        file delete [file join $dir demo.txt]
        spicerun::run demo [deck $vvp]
        set result [analyse [spicerun::read_table [file join $dir demo.txt]]]
    } message options]
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    if {$status} { return -options $options $message }

    spicerun::figure fine_before [dict get $result fine_before]
    foreach code [dict get $result fine_after] index {1 2 3} {
        spicerun::figure fine_after_$index $code
    }
    spicerun::figure delay_cycles [format %.4f [dict get $result delay_cycles]]
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set dir [expr {[llength $argv] ? [lindex $argv 0] : [file join $demo::here .. .. build rtl demo]}]
    demo::run $dir
}
