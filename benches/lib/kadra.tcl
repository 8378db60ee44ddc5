namespace eval kadra {
    variable source_ohms 2k
    variable code_edge 10p
    variable output_load 50f
    variable logic_load 0.6f
    variable includes ""
    variable ring_node ""
    variable transistor_ring_node ring1
    variable max_step {tt 2p ss 1p ff 1p}
    variable step_ps 2.75
    variable ref_period 2.5e-9
}

proc kadra::bits {prefix width value} {
    set bits {}
    for {set i [expr {$width - 1}]} {$i >= 0} {incr i -1} {
        lappend bits [list $prefix$i [expr {($value >> $i) & 1}]]
    }
    return $bits
}

proc kadra::names {prefix width} {
    return [lmap pair [bits $prefix $width 0] { lindex $pair 0 }]
}

# Code inputs held by sources behind the logic's source resistance, rising
# from 0 with the logic's edge at the start of the run.
proc kadra::code_sources {pairs} {
    variable source_ohms
    variable code_edge
    set text ""
    foreach pair $pairs {
        lassign $pair net bit
        set level [expr {$bit ? "{vdd}" : "0"}]
        append text "V$net ${net}_drive 0 pwl(0 0 $code_edge $level)\n"
        append text "R$net ${net}_drive $net $source_ohms\n"
    }
    return $text
}

# DCO, divider, mux and output buffer with their loads, no TDC, no logic.
proc kadra::oscillator_deck {title band fine modulus tstop probes} {
    variable output_load
    variable max_step
    set pairs [concat [list {dco_en 1} {bypass 0} {ref 0}] [bits band 7 $band] [bits fine 9 $fine] [bits divn 5 $modulus]]
    variable includes
    set text "$title\n$includes"
    append text "Vdd vdd 0 {vdd}\n"
    append text [code_sources $pairs]
    append text "Xdco dco_en [names band 7] [names fine 9] dco_out vdd 0 dco\n"
    append text "Xdivider dco_out [names divn 5] div_clk vdd 0 divider\n"
    append text "Xmux dco_out ref bypass mux_out mux_state vdd 0 clkmux\n"
    append text "Xout mux_out clk_out vdd 0 outbuf\n"
    append text "Cout clk_out 0 $output_load\n"
    append text ".ic [ring_start Xdco]\n"
    append text ".option method=trap\n"
    append text ".tran 1p $tstop 0 [step] uic\n"
    append text ".control\nsave $probes\nrun\n"
    append text "wrdata [file join [spicerun::setting dir] osc.txt] $probes\n"
    append text ".endc\n.end\n"
    return $text
}

# Frequency of the DCO output at fixed codes, from its crossings after start-up.
proc kadra::dco_frequency {band fine modulus} {
    set deck [oscillator_deck "DCO at band $band fine $fine" $band $fine $modulus 2.2n v(dco_out)]
    spicerun::run osc $deck
    lassign [spicerun::read_table [file join [spicerun::setting dir] osc.txt]] time wave
    set edges [loopmeasure::crossings $time $wave [expr {[spicerun::setting vdd] / 2.0}] rise]
    set late [lmap t $edges { if {$t < 0.8e-9} continue; set t }]
    if {[llength $late] < 4} { error "DCO at band $band fine $fine gave [llength $late] edges after start-up" }
    return [expr {([llength $late] - 1) / ([lindex $late end] - [lindex $late 0]) / 1e9}]
}

# Range upward from the lowest until the top bank passes the target, then a
# binary search over the bank, then the fine code by interpolation.
proc kadra::band_search {target modulus} {
    set mid 256
    set range {}
    for {set r 0} {$r < 4} {incr r} {
        if {[dco_frequency [expr {32 * $r + 31}] $mid $modulus] >= $target} {
            set range $r
            break
        }
    }
    if {$range eq ""} { error "no range reaches $target GHz" }

    set low 0
    set high 31
    while {$high - $low > 1} {
        set bank [expr {($low + $high) / 2}]
        if {[dco_frequency [expr {32 * $range + $bank}] $mid $modulus] >= $target} {
            set high $bank
        } else {
            set low $bank
        }
    }

    set best {}
    foreach bank [list $low $high] {
        set band [expr {32 * $range + $bank}]
        set f1 [dco_frequency $band 128 $modulus]
        set f2 [dco_frequency $band 384 $modulus]
        set fine [expr {round(128 + ($f1 - $target) / ($f1 - $f2) * 256)}]
        set distance [expr {abs($fine - $mid)}]
        if {$best eq "" || $distance < [lindex $best 2]} {
            set best [list $band $fine $distance]
        }
    }
    lassign $best band fine
    if {$fine < 32 || $fine > 479} { error "band $band needs fine code $fine, too close to an end" }
    return [list $band $fine]
}

# Places the first REF edge that the filter acts on, from the DIV edges of a
# run with REF held low: until the filter moves FINE, DIV runs exactly as it
# will in the main run. REF itself starts SETTLE cycles earlier with the logic
# held in reset, so that the TDC's latches have cycled when the filter starts.
# DIV is placed ERROR behind the lock code's nominal lag.
proc kadra::place_reference {vvp initial lock_code error settle {start ""}} {
    variable step_ps
    variable ref_period
    set dir [spicerun::setting dir]
    set half [expr {[spicerun::setting vdd] / 2.0}]

    spicerun::run free [loop_deck $vvp 1 1 6.5e-9 $initial free $start]
    lassign [spicerun::read_table [file join $dir free.txt]] time vref vdiv
    set edges [loopmeasure::crossings $time $vdiv $half rise]
    if {[llength $edges] < 2} { error "fewer than two DIV edges in the first 6.5 ns" }
    set period [expr {[lindex $edges end] - [lindex $edges end-1]}]
    if {abs($period - $ref_period) > 0.01 * $ref_period} { error "DIV period $period s is far from the reference period" }

    set lag [expr {$lock_code * $step_ps * 1e-12 + $error}]
    set earliest [expr {($settle + 1) * $ref_period}]
    set edge [lindex $edges end]
    while {$edge - $lag < $earliest} { set edge [expr {$edge + $period}] }
    return [expr {$edge - $lag}]
}

proc kadra::ring_start {instance} {
    variable ring_node
    if {$ring_node eq ""} { error "no ring node is set for the DCO start" }
    return "v($instance.$ring_node)=0"
}

proc kadra::macro_ports {} {
    return [concat vdd 0 ref clk_out [names band 7] [names fine 9] [names divn 5] [names trim 5] \
        dco_en dll_en bypass [lmap m [range 84] { set m q$m }] div_clk mux_state]
}

proc kadra::range {count} {
    set values {}
    for {set i 0} {$i < $count} {incr i} { lappend values $i }
    return $values
}

# The macro with its loads: 50 fF on the output and a logic input on every
# TDC output and on the mux state.
proc kadra::macro_text {} {
    variable output_load
    variable logic_load
    set text "Xana [macro_ports] kadra_analog\n"
    append text "Cout clk_out 0 $output_load\n"
    foreach m [range 84] { append text "Cq$m q$m 0 $logic_load\n" }
    append text "Cstate mux_state 0 $logic_load\n"
    return $text
}

# Operating point of the macro with the logic's reset codes on fixed sources
# and REF low, written as .ic lines for the loop to start from. The whole loop
# with the logic co-simulated does not converge at DC, so the macro is solved
# alone, with its nodes named as in the loop deck. A plain op ignores .ic, so
# the state comes from the operating point of a 2 ps transient, which holds
# the ring node and INITIAL.
proc kadra::operating_point {band fine modulus trim initial} {
    variable includes
    variable source_ohms
    set dir [spicerun::setting dir]
    set levels [dict create band $band fine $fine divn $modulus trim $trim dco_en 1 dll_en 1 bypass 0]
    set text "KADRA macro operating point\n$includes"
    append text "Vdd vdd 0 {vdd}\n"
    append text "Vref ref_drive 0 0\nRref ref_drive ref $source_ohms\n"
    foreach node [cosim::output_nodes] {
        if {![regexp {^(.*?)([0-9]*)$} $node -> name bit] || ![dict exists $levels $name]} {
            error "no reset level for logic output $node"
        }
        set value [dict get $levels $name]
        if {$bit ne ""} { set value [expr {($value >> $bit) & 1}] }
        set level [expr {$value ? "{vdd}" : "0"}]
        append text "Vcosim_$node cosim_drive_$node 0 $level\n"
        append text "rcosim_$node cosim_drive_$node $node $source_ohms\n"
    }
    append text [macro_text]
    append text ".ic [ring_start Xana.Xdco] $initial\n"
    append text ".control\ntran 1p 2p\nwrnodev start.ic\n.endc\n.end\n"
    file delete [file join $dir start.ic]
    spicerun::run start $text

    # Every node stays in, the supply too: with uic a node without .ic starts
    # at 0 V, and the supply's first step would kick every capacitor to vdd.
    set path [file join $dir start.ic]
    set count 0
    foreach line [split [spicerun::read_file $path] \n] {
        if {[string match {\**} $line] || [string trim $line] eq ""} continue
        if {![regexp {^\.ic v\(([^)]+)\) = (\S+)$} $line -> node value]} {
            error "unexpected line in the operating point: $line"
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "operating point of $node is not a number: $value"
        }
        incr count
    }
    if {$count < 1000} { error "the operating point holds only $count nodes" }
    return $path
}

# The whole macro with the logic co-simulated, REF from a source with 20 ps
# edges behind the logic's source resistance, and every output loaded. START
# is a file of .ic lines, or empty to start from INITIAL alone.
proc kadra::loop_deck {vvp tref0 release tstop initial {name loop} {start ""}} {
    variable includes
    variable source_ohms
    set dir [spicerun::setting dir]
    set probes {v(ref) v(div_clk) v(code) v(finecode) vdd#branch}
    set text "KADRA whole loop\n$includes"
    append text "Vdd vdd 0 {vdd}\n"

    # REFERENCE AND RESET
    set delay [format %.4e [expr {$tref0 - 10e-12}]]
    append text "Vref ref_drive 0 pulse(0 {vdd} $delay 20p 20p 1.23n 2.5n)\n"
    append text "Rref ref_drive ref $source_ohms\n"
    set hold [format %.4e $release]
    set rise [format %.4e [expr {$release + 10e-12}]]
    append text "Vreset rst_n 0 pwl(0 0 $hold 0 $rise {vdd})\n"

    # LOGIC
    append text [cosim::netlist $vvp]

    # MACRO AND LOADS
    append text [macro_text]

    # PROBES
    append text "Bcode code 0 V = ([join [lmap m [range 84] { set m v(q$m) }] +])/{vdd}\n"
    append text "Bfine finecode 0 V = ([join [lmap i [range 9] { set i "[expr {1 << $i}]*v(fine$i)" }] +])/{vdd}\n"

    if {$start eq ""} {
        append text ".ic [ring_start Xana.Xdco] $initial\n"
    } else {
        append text ".include $start\n"
    }
    append text ".option method=trap\n"
    append text ".tran 1p $tstop 0 [step] uic\n"
    append text ".control\nsave $probes\nrun\nrusage everything\n"
    append text "wrdata [file join $dir $name.txt] $probes\n"
    append text ".endc\n.end\n"
    return $text
}

# Run cost for the record: devices, time points and CPU time from the log.
proc kadra::run_statistics {log} {
    foreach {name pattern} {
        cpu_seconds {Total analysis time \(seconds\) = ([0-9.eE+-]+)}
        time_points {Transient timepoints = ([0-9]+)}
    } {
        if {![regexp $pattern $log -> value]} { error "the loop log has no $name" }
        set found($name) $value
    }
    spicerun::figure loop_cpu_minutes [format %.1f [expr {$found(cpu_seconds) / 60.0}]]
    spicerun::figure loop_time_points $found(time_points)
}

# Lock time, settled point and supply power from the whole-loop waveforms
# (time, REF, DIV at the TDC inputs, TDC code, fine code, supply current).
proc kadra::loop_figures {path cycles lock_code skip} {
    variable step_ps
    variable ref_period
    set vdd [spicerun::setting vdd]
    lassign [spicerun::read_table $path] time vref vdiv code finecode idd

    set half [expr {$vdd / 2.0}]
    set ref_edges [lrange [loopmeasure::crossings $time $vref $half rise] $skip [expr {$skip + $cycles - 1}]]
    if {[llength $ref_edges] < $cycles} { error "only [llength $ref_edges] REF edges in the run" }
    set div_edges [loopmeasure::crossings $time $vdiv $half rise]
    set pairs [loopmeasure::phase_errors $ref_edges $div_edges 0.5e-9 1.5e-9]
    set errors [lmap pair $pairs { lindex $pair 1 }]
    lassign [loopmeasure::lock_cycle $errors [expr {2 * $step_ps * 1e-12}] 16 8] first settled

    # Code just before the capture edge at REF falling
    set codes {}
    foreach tref $ref_edges {
        lappend codes [loopmeasure::sample $time $code [expr {$tref + $ref_period / 2 - 50e-12}]]
    }
    set last [lrange $codes end-7 end]
    set mean_code [expr {[tcl::mathop::+ {*}$last] / double([llength $last])}]
    set lag_error [loopmeasure::code_lag_error $codes $errors [expr {$step_ps * 1e-12}] 83]
    if {abs($mean_code - $lock_code) > 2} {
        error "settled at code [format %.1f $mean_code], not at the lock target $lock_code"
    }

    set current [loopmeasure::average $time $idd [lindex $ref_edges end-8] [lindex $ref_edges end]]

    spicerun::figure initial_error_ps [format %.2f [expr {([lindex $errors 0] - $settled) * 1e12}]]
    spicerun::figure settled_delay_ps [format %.2f [expr {$settled * 1e12}]]
    spicerun::figure settled_code [format %.2f $mean_code]
    spicerun::figure code_lag_error_lsb [format %.2f $lag_error]
    spicerun::figure lock_ns [format %.2f [expr {([lindex $ref_edges $first] - [lindex $ref_edges 0]) * 1e9}]]
    spicerun::figure power_mw [format %.3f [expr {-$current * $vdd * 1e3}]]
}


# Largest time step at the run's corner. Nodes behind the 2 kOhm source
# resistance stopped ngspice at ff with steps above about 1 ps.
proc kadra::step {} {
    variable max_step
    if {[llength $max_step] == 1} { return $max_step }
    set corner [spicerun::setting corner]
    if {![dict exists $max_step $corner]} { return 1p }
    return [dict get $max_step $corner]
}

# Transistors in one instance of TOP, counted through the subcircuits of the
# netlist files.
proc kadra::device_count {files top} {
    set body [dict create]
    set current ""
    foreach path $files {
        regsub -all {\n\s*\+} [spicerun::read_file $path] " " text
        foreach line [split $text \n] {
            set line [string trim $line]
            set lower [string tolower $line]
            if {[regexp {^\.subckt\s+(\S+)} $lower -> name]} {
                set current $name
                dict set body $current {}
            } elseif {[string match .ends* $lower]} {
                set current ""
            } elseif {$current ne "" && [regexp {^([nx])\S*\s} $lower -> letter]} {
                if {$letter eq "n"} {
                    dict lappend body $current n
                } else {
                    set tokens [regexp -all -inline {\S+} $lower]
                    set cell ""
                    foreach token [lrange $tokens 1 end] {
                        if {[string first = $token] >= 0} break
                        set cell $token
                    }
                    dict lappend body $current "x $cell"
                }
            }
        }
    }
    return [count_in $body [string tolower $top]]
}

proc kadra::count_in {body cell} {
    if {![dict exists $body $cell]} { error "no subcircuit $cell in the netlist" }
    set total 0
    foreach entry [dict get $body $cell] {
        if {$entry eq "n"} {
            incr total
        } else {
            incr total [count_in $body [lindex $entry 1]]
        }
    }
    return $total
}

# Netlist files behind the bench's include lines, one level of .include deep.
proc kadra::netlist_files {includes} {
    set files {}
    foreach line [split $includes \n] {
        if {![regexp {^\.include\s+"?([^"\s]+)"?} $line -> path]} continue
        if {$path eq [spicerun::setting header]} continue
        set inner [regexp -all -inline -line {^\.include\s+"?([^"\s]+)"?} [spicerun::read_file $path]]
        if {[llength $inner]} {
            foreach {whole file} $inner { lappend files $file }
        } else {
            lappend files $path
        }
    }
    return $files
}

