namespace eval kadra {
    variable source_ohms 2k
    variable code_edge 10p
    variable output_load 50f
    variable logic_load 0.6f
    variable includes ""
    variable ring_node ""
    variable transistor_ring_node ring1
    variable max_step {tt 2p ss 2p ff 2p}
    variable loop_step {tt 3p ss 3p ff 3p}
    variable options ".option rshunt=1e9 xmu=0.45 gminsteps=0\n"  ;# source stepping first, see kadra::operating_point
    variable step_ps 2.75
    variable ref_period 2.5e-9
    variable update_cycles 2.5          ;# sampled REF rising edge to its FINE update
    variable recorded {}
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
# The codes are held from the start and the enable rises after the operating
# point, which holds the ring stopped, so the header rail starts settled.
proc kadra::oscillator_deck {title band fine modulus tstop probes} {
    variable output_load
    variable source_ohms
    variable includes
    set pairs [concat [list {bypass 0} {ref 0}] [bits band 7 $band] [bits fine 9 $fine] [bits divn 5 $modulus]]
    set text "$title\n$includes"
    append text "Vdd vdd 0 {vdd}\n"
    foreach pair $pairs {
        lassign $pair net bit
        append text "V$net ${net}_drive 0 [expr {$bit ? "{vdd}" : "0"}]\n"
        append text "R$net ${net}_drive $net $source_ohms\n"
    }
    append text "Vdco_en dco_en_drive 0 pwl(0 0 20p 0 30p {vdd})\n"
    append text "Rdco_en dco_en_drive dco_en $source_ohms\n"
    append text "Xdco dco_en [names band 7] [names fine 9] dco_out vdd 0 dco\n"
    append text "Xdivider dco_out [names divn 5] div_clk vdd 0 divider\n"
    append text "Xmux dco_out ref bypass mux_out mux_state vdd 0 clkmux\n"
    append text "Xout mux_out clk_out vdd 0 outbuf\n"
    append text "Cout clk_out 0 $output_load\n"

    # Every deck net carries its wire load, as inside the macro. The time step
    # collapsed at ff on the bypass input without it.
    foreach net [concat [lmap pair $pairs { lindex $pair 0 }] dco_en dco_out div_clk mux_out mux_state] {
        append text "Cwire_$net $net 0 {cwire}\n"
    }

    # The operating point failed at some bands at ff unless the stopped ring
    # and the mux's reference-side latches, which are bistable with REF low,
    # are held in the states they settle to.
    append text ".ic [ring_start Xdco "{vdd}"] v(Xmux.m1)={vdd} v(Xmux.m2)={vdd}\n"
    append text ".option method=trap\n"
    append text ".tran 1p $tstop 0 [step]\n"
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
# binary search over the bank, then the fine code by interpolation. A HINT
# band whose fine code lands well inside the array is taken without the
# search.
proc kadra::band_search {target modulus {hint ""}} {
    set mid 256
    if {$hint ne ""} {
        set fine [interpolated_fine $hint $target $modulus]
        if {$fine >= 64 && $fine <= 447} { return [list $hint $fine] }
    }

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
        set fine [interpolated_fine $band $target $modulus]
        set distance [expr {abs($fine - $mid)}]
        if {$best eq "" || $distance < [lindex $best 2]} {
            set best [list $band $fine $distance]
        }
    }
    lassign $best band fine
    if {$fine < 32 || $fine > 479} { error "band $band needs fine code $fine, too close to an end" }
    return [list $band $fine]
}

proc kadra::interpolated_fine {band target modulus} {
    set f1 [dco_frequency $band 128 $modulus]
    set f2 [dco_frequency $band 384 $modulus]
    return [expr {round(128 + ($f1 - $target) / ($f1 - $f2) * 256)}]
}

# DIV edges and DCO frequency of the whole loop with REF held low and the
# logic in reset. Until the filter moves FINE, DIV runs exactly as it will in
# the main run. It must take the main run's step, because the ring ran 635 ppm
# faster at ss with 3 ps than with 2 ps.
proc kadra::free_run {vvp start stop} {
    set dir [spicerun::setting dir]
    set half [expr {[spicerun::setting vdd] / 2.0}]
    spicerun::run free [loop_deck $vvp 1 1 $stop free $start {v(Xana.dco_out)}]
    set columns [spicerun::read_table [file join $dir free.txt]]
    set time [lindex $columns 0]
    set edges [loopmeasure::crossings $time [lindex $columns 2] $half rise]
    if {[llength $edges] < 2} { error "fewer than two DIV edges in the free run" }

    # The ring starts from its stopped state, so its first nanosecond is left out.
    set dco [lmap t [loopmeasure::crossings $time [lindex $columns end] $half rise] {
        if {$t < 1e-9} continue
        set t
    }]
    if {[llength $dco] < 8} { error "only [llength $dco] DCO edges in the free run" }
    set frequency [expr {([llength $dco] - 1) / ([lindex $dco end] - [lindex $dco 0])}]
    return [dict create div_edges $edges dco_hz $frequency]
}

# First REF edge that the filter acts on, placed LAG before a DIV edge of the
# free run or of its continuation at the settled period, as early as SETTLE
# cycles of REF before it allow. An edge counts only where the period to its
# neighbour is the settled one, because the divider's first edge after the
# start can come early.
proc kadra::reference_time {edges lag settle} {
    variable ref_period
    if {[llength $edges] < 2} { error "fewer than two DIV edges to place REF against" }
    set period [expr {[lindex $edges end] - [lindex $edges end-1]}]
    if {abs($period - $ref_period) > 0.01 * $ref_period} { error "DIV period $period s is far from the reference period" }

    set earliest [expr {$settle * $ref_period + 0.2e-9}]
    set edge [lindex $edges end]
    for {set i [expr {[llength $edges] - 2}]} {$i >= 0} {incr i -1} {
        set gap [expr {[lindex $edges $i+1] - [lindex $edges $i]}]
        if {abs($gap - $period) > 0.01 * $period} break
        if {[lindex $edges $i] - $lag < $earliest} break
        set edge [lindex $edges $i]
    }
    while {$edge - $lag < $earliest} { set edge [expr {$edge + $period}] }
    return [expr {$edge - $lag}]
}

# Largest distance of the main run's DIV edges from the free run's, over the
# free-run edges before UNTIL, the first FINE update. A table entry that no
# longer fits the circuit shows here.
proc kadra::edge_distance {free run until} {
    set worst {}
    foreach t $free {
        if {$t >= $until} break
        set nearest {}
        foreach r $run {
            set distance [expr {abs($r - $t)}]
            if {$nearest eq "" || $distance < $nearest} { set nearest $distance }
        }
        if {$nearest eq ""} { error "no DIV edge in the run" }
        if {$worst eq "" || $nearest > $worst} { set worst $nearest }
    }
    if {$worst eq ""} { error "no free-run DIV edge before [format %.3f [expr {$until * 1e9}]] ns" }
    return $worst
}

proc kadra::ring_start {instance {level 0}} {
    variable ring_node
    if {$ring_node eq ""} { error "no ring node is set for the DCO start" }
    return "v($instance.$ring_node)=$level"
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
# alone, with its nodes named as in the loop deck.
# The mux's reference-side latches are bistable with REF low and are held
# high, as in the oscillator deck: at tt, band 58, fine 351 the solve failed
# without them.
proc kadra::operating_point {band fine modulus trim initial} {
    set levels [dict create band $band fine $fine divn $modulus trim $trim dco_en 1 dll_en 1 bypass 0 \
        locked 0 lost_lock 0 ref_lost 0 freq_alarm 0 cal_fail 0]
    set text "Vref ref_drive 0 0\nRref ref_drive ref $kadra::source_ohms\n"
    append text [macro_text]
    # The TDC's input latches and detector start cleared. Without them the
    # macro's operating point with the full-overdrive TDC failed at tt
    # (gmin stepping, then source stepping). With them source stepping alone
    # solved it in 10 s, against 91 s with gmin stepping tried first.
    # The macro writes 936 nodes at tt with this TDC, so fewer than 900
    # means a cut-short file.
    set tdc_state [lmap node {xlatch_a.qa xlatch_b.qa xdetector.up xdetector.down} { format v(Xana.xtdc.%s)=0 $node }]
    return [solve_start "KADRA macro operating point" [cosim::output_nodes] $levels $text \
        "[ring_start Xana.Xdco] v(Xana.Xmux.m1)={vdd} v(Xana.Xmux.m2)={vdd} [join $tdc_state] $initial" 900]
}

# Solves BODY with every logic output in NODES held at its level in LEVELS
# behind the source resistance, and writes the state as .ic lines. A plain op
# ignores .ic, so the state comes from the operating point of a 2 ps
# transient, which holds INITIAL.
proc kadra::solve_start {title nodes levels body initial least {name start}} {
    variable includes
    variable source_ohms
    set dir [spicerun::setting dir]
    set text "$title\n$includes"
    append text "Vdd vdd 0 {vdd}\n"
    foreach node $nodes {
        if {![regexp {^(.*?)([0-9]*)$} $node -> field bit] || ![dict exists $levels $field]} {
            error "no reset level for logic output $node"
        }
        set value [dict get $levels $field]
        if {$bit ne ""} { set value [expr {($value >> $bit) & 1}] }
        set level [expr {$value ? "{vdd}" : "0"}]
        append text "Vcosim_$node cosim_drive_$node 0 $level\n"
        append text "rcosim_$node cosim_drive_$node $node $source_ohms\n"
    }
    append text $body
    append text ".ic $initial\n"
    append text ".control\ntran 1p 2p\nwrnodev $name.ic\n.endc\n.end\n"
    # Source stepping alone failed on the macro at ff; the same deck then
    # runs with gmin stepping first, and the first try's log is kept.
    if {![catch {start_state $name $text $least} path]} { return $path }
    set quick [string first " gminsteps=0" $text]
    if {$quick < 0} { error $path }
    file rename -force [file join $dir $name.log] [file join $dir ${name}_source_stepping.log]
    return [start_state $name [string replace $text $quick [expr {$quick + 11}] ""] $least]
}

# Runs a start deck and checks the .ic lines that it writes. Returns their file.
proc kadra::start_state {name text least} {
    set dir [spicerun::setting dir]
    file delete [file join $dir $name.ic]
    spicerun::run $name $text

    # Every node stays in, the supply too, so that the loop's own operating
    # point is held at exactly this state.
    set path [file join $dir $name.ic]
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
    if {$count < $least} { error "the operating point holds only $count nodes" }
    return $path
}

# The whole macro with the logic co-simulated, REF from a source with 20 ps
# edges behind the logic's source resistance, and every output loaded, run
# from the operating point in START, a file of .ic lines. EXTRA names further
# probes, written after the standard ones.
proc kadra::loop_deck {vvp tref0 release tstop name start {extra {}}} {
    variable includes
    variable source_ohms
    set dir [spicerun::setting dir]
    set probes [concat {v(ref) v(div_clk) v(code) v(finecode) vdd#branch} $extra]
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

    # The transient solves its operating point with every node held at the
    # written state. With uic the device charges start from nothing instead,
    # the first step kicked the bias lines by up to 60 mV, the DLL then moved
    # its control by 10 mV, and the first conversions misread by 2 codes.
    if {![file readable $start]} { error "no operating point at '$start' to start the whole loop from" }
    append text ".include $start\n"
    append text ".option method=trap\n"
    append text ".tran 1p $tstop 0 [step loop_step]\n"
    append text ".control\nsave $probes\nrun\nrusage everything\n"
    append text "wrdata [file join $dir $name.txt] $probes\n"
    append text ".endc\n.end\n"
    return $text
}

# Run cost for the record: devices, time points and CPU time from the log.
proc kadra::run_statistics {log {name loop}} {
    foreach {key pattern} {
        cpu_seconds {Total analysis time \(seconds\) = ([0-9.eE+-]+)}
        time_points {Transient timepoints = ([0-9]+)}
    } {
        if {![regexp $pattern $log -> value]} { error "the $name log has no $key" }
        set found($key) $value
    }
    spicerun::figure ${name}_cpu_minutes [format %.1f [expr {$found(cpu_seconds) / 60.0}]]
    spicerun::figure ${name}_time_points $found(time_points)
}

# Lock time, residual and supply power from the loop's waveforms (time, REF,
# DIV at the TDC inputs, TDC code, fine code and, where it was probed, the
# supply current). Lock and the initial error are taken against REFERENCE,
# the lag of the lock code from the TDC's own block measurement, because the
# integrator's tail is still moving at the end of the run. The mean of the
# last eight cycles is printed for information only. Returns the lags and
# codes of the cycles.
proc kadra::loop_figures {path cycles lock_code skip reference} {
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
    set first [loopmeasure::lock_cycle $errors $reference [expr {2 * $step_ps * 1e-12}] 16]

    # Code just before the capture edge at REF falling
    set codes [capture_codes $time $code $ref_edges]
    set last [lrange $codes end-7 end]
    set mean_code [expr {[tcl::mathop::+ {*}$last] / double([llength $last])}]
    set tail [lrange $errors end-7 end]
    set mean_lag [expr {[tcl::mathop::+ {*}$tail] / double([llength $tail])}]
    set lag_error [loopmeasure::code_lag_error $codes $errors [expr {$step_ps * 1e-12}] 83]
    if {abs($mean_code - $lock_code) > 2} {
        error "settled at code [format %.1f $mean_code], not at the lock target $lock_code"
    }

    spicerun::figure reference_lag_ps [format %.2f [expr {$reference * 1e12}]]
    spicerun::figure initial_error_ps [format %.2f [expr {([lindex $errors 0] - $reference) * 1e12}]]
    spicerun::figure residual_ps [format %.2f [expr {([lindex $errors end] - $reference) * 1e12}]]
    spicerun::figure last8_lag_ps [format %.2f [expr {$mean_lag * 1e12}]]
    spicerun::figure last8_code [format %.2f $mean_code]
    spicerun::figure code_lag_error_lsb [format %.2f $lag_error]
    spicerun::figure lock_ns [format %.2f [expr {([lindex $ref_edges $first] - [lindex $ref_edges 0]) * 1e9}]]
    if {$idd ne ""} {
        set current [loopmeasure::average $time $idd [lindex $ref_edges end-8] [lindex $ref_edges end]]
        spicerun::figure power_mw [format %.3f [expr {-$current * $vdd * 1e3}]]
    }
    return [list $errors $codes]
}

proc kadra::capture_codes {time code ref_edges} {
    variable ref_period
    return [lmap tref $ref_edges { loopmeasure::sample $time $code [expr {$tref + $ref_period / 2 - 50e-12}] }]
}

# Count and correction sign from the whole loop's waveforms, which hold the
# DCO output in their last column. DIV periods are counted from the first
# acted-on cycle on, and FINE is read 0.3 ns either side of the REF falling
# edge at which each cycle's update lands.
proc kadra::cycle_figures {path cycles modulus skip} {
    variable ref_period
    variable update_cycles
    set half [expr {[spicerun::setting vdd] / 2.0}]
    set columns [spicerun::read_table $path]
    lassign $columns time vref vdiv code finecode
    set dco [lindex $columns end]

    set ref_edges [lrange [loopmeasure::crossings $time $vref $half rise] $skip [expr {$skip + $cycles - 1}]]
    if {[llength $ref_edges] < $cycles} { error "only [llength $ref_edges] REF edges in the run" }
    set div_edges [lmap t [loopmeasure::crossings $time $vdiv $half rise] {
        if {$t < [lindex $ref_edges 0]} continue
        set t
    }]
    set dco_edges [loopmeasure::crossings $time $dco $half rise]
    spicerun::figure count_errors [loopmeasure::count_errors $dco_edges $div_edges $modulus]
    spicerun::figure count_periods [expr {[llength $div_edges] - 1}]

    set codes {}
    set before {}
    set after {}
    foreach tref $ref_edges {
        set update [expr {$tref + $update_cycles * $ref_period}]
        if {$update + 0.3e-9 > [lindex $time end]} break
        lappend codes [loopmeasure::sample $time $code [expr {$tref + $ref_period / 2 - 50e-12}]]
        lappend before [loopmeasure::sample $time $finecode [expr {$update - 0.3e-9}]]
        lappend after [loopmeasure::sample $time $finecode [expr {$update + 0.3e-9}]]
    }
    lassign [loopmeasure::sign_errors $codes $before $after] errors judged
    if {!$judged} { error "the code never moved, so no correction sign could be judged" }
    spicerun::figure sign_errors $errors
    spicerun::figure sign_cycles $judged
}

# Largest time step at the run's corner, from max_step for the block decks
# and from loop_step for the whole-loop transients. The damped trapezoid in
# kadra::options keeps the 2 ps step at ff, where plain trap rang on the nodes
# behind the 2 kOhm source resistance. The DCO deck of the band search still
# stops at ff with "Timestep too small" on the bypass input at 3 ps.
proc kadra::step {{table max_step}} {
    if {$table ni {max_step loop_step}} { error "no step table $table" }
    variable $table
    set steps [set $table]
    if {[llength $steps] == 1} { return $steps }
    set corner [spicerun::setting corner]
    if {![dict exists $steps $corner]} { return 1p }
    return [dict get $steps $corner]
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


# DCO PERIOD FIT

# Keeps every DCO frequency that the band search measures, by band and fine
# code, so that the period fit of the preset band uses the same runs.
proc kadra::record_frequencies {} {
    variable recorded
    set recorded {}
    trace add execution kadra::dco_frequency leave kadra::keep_frequency
}

proc kadra::keep_frequency {command code result operation} {
    variable recorded
    if {$code != 0} return
    lassign $command name band fine
    dict set recorded "$band $fine" $result
}

# Periods in fs at two fine codes of BAND, from the recorded runs.
proc kadra::period_fit {band {low 128} {high 384}} {
    variable recorded
    set periods {}
    foreach fine [list $low $high] {
        if {![dict exists $recorded "$band $fine"]} { error "no DCO run at band $band fine $fine to fit to" }
        lappend periods [expr {round(1e6 / [dict get $recorded "$band $fine"])}]
    }
    return [dict create FINE_LOW $low FINE_HIGH $high PERIOD_LOW_FS [lindex $periods 0] PERIOD_HIGH_FS [lindex $periods 1]]
}

# DCO period in s at a fine code, from the fitted periods.
proc kadra::fit_period {fit fine} {
    dict with fit {}
    return [expr {1e-15 * ($PERIOD_LOW_FS + ($fine - $FINE_LOW) * ($PERIOD_HIGH_FS - $PERIOD_LOW_FS) / double($FINE_HIGH - $FINE_LOW))}]
}

# Delay from a DCO rising edge to the DIV_CLK rising edge that it clocks,
# from a short transistor run of the oscillator, the divider and their loads.
proc kadra::divider_delay {band fine modulus} {
    set deck [oscillator_deck "Divider delay at band $band fine $fine" $band $fine $modulus 6.2n {v(dco_out) v(div_clk)}]
    spicerun::run osc $deck
    lassign [spicerun::read_table [file join [spicerun::setting dir] osc.txt]] time dco div
    set half [expr {[spicerun::setting vdd] / 2.0}]
    set dco_edges [loopmeasure::crossings $time $dco $half rise]
    set div_edges [lrange [loopmeasure::crossings $time $div $half rise] 1 end]
    return [loopmeasure::divider_delay $dco_edges $div_edges]
}

# Phase-domain model set for the preset band alone: the band's row comes from
# the two fitted periods, the TDC step is the one the run itself gives. The
# compared run has no dropout, so the set carries no drift.
proc kadra::model_set {corner fit step_ps offset_ps delay_ps source} {
    dict with fit {}
    set slope [expr {($PERIOD_HIGH_FS - $PERIOD_LOW_FS) / double($FINE_HIGH - $FINE_LOW)}]
    set fast [expr {1e6 / ($PERIOD_LOW_FS - $slope * $FINE_LOW)}]
    set slow [expr {1e6 / ($PERIOD_LOW_FS + $slope * (511 - $FINE_LOW))}]
    set trims {}
    foreach code {0 8 16 24 31} { lappend trims $code $step_ps }
    return [dict create source $source corner $corner table [lrepeat 128 [list $fast $slow]] \
        trims $trims tdc_offset_ps $offset_ps tdc_codes 84 divider_delay_ps $delay_ps dll_settle_ns 0 dll_dropout_ps_per_us 0]
}

# The logic must leave FINE alone until the update from the REF edge at
# TREF0, the first whose DIV edge the bench placed. With STRICT set, that
# update must also be the first move, which holds where the placed error is
# more than a TDC step.
proc kadra::check_first_update {path tref0 {strict 0}} {
    variable ref_period
    variable update_cycles
    lassign [spicerun::read_table $path] time vref vdiv code finecode
    set initial [lindex $finecode 0]
    set update [expr {$tref0 + $update_cycles * $ref_period}]
    foreach t $time value $finecode {
        if {$t < 0.1e-9} { set initial $value; continue }
        if {abs($value - $initial) > 0.5} {
            if {$t < $update - 0.2e-9 || ($strict && $t > $update + 0.2e-9)} {
                error "FINE first moved at [format %.3f [expr {$t * 1e9}]] ns, not at the update from the placed REF edge at [format %.3f [expr {$update * 1e9}]] ns"
            }
            return
        }
    }
    error "FINE never moved"
}
