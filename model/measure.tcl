namespace eval measure {
    variable edge 10e-12
    variable lead 100e-12
    variable step_limit 2e-12           ;# the ring stops with much longer steps
    variable fine_top 511
    variable skip_periods 1.2
    variable cycles 2
    variable dll_tolerance_lsb 0.1
    variable dll_cycle_limit 2000
    variable rail_steps {0 0.08 0.16 0.24}  ;# settling walk's forced runs, V below the rail
    variable dropout_length 1e-6
    variable codes 84
    variable tdc_step 2p
    variable workers 2
    variable poll_ms 200
    variable steps {}
    variable lines {}
    variable divider_delay {}
}
if {[info exists ::env(MODEL_WORKERS)]} { set measure::workers $::env(MODEL_WORKERS) }

# DCO TUNING TABLE

# The DCO with the divider's and the mux's input inverters on its output.
proc measure::dco_deck {preamble name settings step vdd} {
    variable edge
    set stop [lindex $settings end 3]
    set text "* $name\n$preamble"
    append text "vdd vdd 0 {vdd}\n"
    append text "ven en_drive 0 pwl(0 0 20p 0 [format %.6g [expr {20e-12 + $edge}]] $vdd)\n"
    append text "ren en_drive en 2k\ncwire_en en 0 {cwire}\n"
    set pins {}
    foreach {bus width} {band 7 fine 9} {
        for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
            append text "v$bus$bit ${bus}${bit}_drive 0 [dco::bit_waveform $settings $bus $bit $vdd $edge]\n"
            append text "r$bus$bit ${bus}${bit}_drive $bus$bit 2k\n"
            append text "cwire_$bus$bit $bus$bit 0 {cwire}\n"
            lappend pins $bus$bit
        }
    }
    append text "xdco en [join $pins] out vdd 0 dco\n"
    foreach load {load1 load2} {
        append text "n${load}p $load out vdd vdd pmos_lvt nfin=2\n"
        append text "n${load}n $load out 0 0 nmos_lvt nfin=2\n"
        append text "cwire_$load $load 0 {cwire}\n"
    }
    append text "cwire_out out 0 {cwire}\n"
    append text ".option method=trap\n"
    append text ".tran [format %.4g $step] [format %.6g $stop] 0 [format %.4g $step]\n"
    append text ".control\nrun\nwrdata $name.txt v(out)\n.endc\n.end\n"
    return $text
}

# Frequency in Hz of each setting {band fine start stop skip}.
proc measure::setting_frequencies {columns settings threshold cycles} {
    lassign $columns times out
    set result {}
    foreach setting $settings {
        lassign $setting band fine start stop skip
        lappend result [dco::frequency $times $out $threshold [expr {$start + $skip}] $stop $cycles]
    }
    return $result
}

# Windows for every band at fine 0 and 511 of one range, from the periods
# probed at the range's ends. The period is taken linear in the bank code.
proc measure::range_settings {range slow_period fast_period} {
    variable lead
    variable skip_periods
    variable cycles
    variable fine_top
    set settings {}
    set time $lead
    for {set bank 0} {$bank < 32} {incr bank} {
        set band [expr {32 * $range + $bank}]
        set estimate [expr {$fast_period + ($slow_period - $fast_period) * (31 - $bank) / 31.0}]
        set period [expr {1.15 * $estimate}]
        foreach fine [list 0 $fine_top] {
            set skip [expr {$skip_periods * $period}]
            set length [expr {$skip + ($cycles + 1) * $period}]
            lappend settings [list $band $fine $time [expr {$time + $length}] $skip]
            set time [expr {$time + $length}]
        }
    }
    return $settings
}

# Probe of each range's slowest and fastest band, whose periods size the
# range decks' windows.
proc measure::probe_settings {} {
    variable lead
    variable fine_top
    set settings {}
    set time $lead
    for {set range 0} {$range < 4} {incr range} {
        foreach {band fine} [list [expr {32 * $range}] $fine_top [expr {32 * $range + 31}] 0] {
            lappend settings [list $band $fine $time [expr {$time + 2e-9}] 0.4e-9]
            set time [expr {$time + 2e-9}]
        }
    }
    return $settings
}

# Jobs for every band at fine 0 and 511: the probe, whose end queues the four
# range decks. The table is read by dco_table once all have run.
proc measure::dco_jobs {preamble vdd} {
    variable step_limit
    variable dco
    set dco [dict create preamble $preamble vdd $vdd rows {}]
    set deck [dco_deck $preamble dco_probe [probe_settings] $step_limit $vdd]
    return [list [deck_job dco_probe $deck measure::dco_probed]]
}

proc measure::dco_probed {folder} {
    variable dco
    variable step_limit
    set settings [probe_settings]
    set vdd [dict get $dco vdd]
    set columns [spicerun::read_table [file join $folder dco_probe.txt]]
    foreach setting $settings frequency [setting_frequencies $columns $settings [expr {$vdd / 2.0}] 1] {
        set period([lindex $setting 0]) [expr {1.0 / $frequency}]
    }
    set jobs {}
    for {set range 0} {$range < 4} {incr range} {
        set fast $period([expr {32 * $range + 31}])
        set settings [range_settings $range $period([expr {32 * $range}]) $fast]
        dict set dco settings $range $settings
        set step [expr {min($step_limit, $fast / 40)}]
        lappend jobs [deck_job dco_range$range [dco_deck [dict get $dco preamble] dco_range$range $settings $step $vdd] \
            [list measure::dco_ranged $range]]
    }
    return $jobs
}

proc measure::dco_ranged {range folder} {
    variable dco
    variable cycles
    set settings [dict get $dco settings $range]
    set columns [spicerun::read_table [file join $folder dco_range$range.txt]]
    set rows {}
    foreach {high low} [setting_frequencies $columns $settings [expr {[dict get $dco vdd] / 2.0}] $cycles] {
        lappend rows [list [expr {$high / 1e9}] [expr {$low / 1e9}]]
    }
    dict set dco rows $range $rows
    return {}
}

# True once every range deck has been read.
proc measure::dco_measured {} {
    variable dco
    if {![info exists dco] || ![dict exists $dco rows]} { return 0 }
    return [expr {[dict size [dict get $dco rows]] == 4}]
}

# The table from the range decks, as a list indexed by band of {f_fine0
# f_fine511} in GHz.
proc measure::dco_table {} {
    variable dco
    set table {}
    for {set range 0} {$range < 4} {incr range} {
        if {![dict exists $dco rows $range]} { error "DCO range $range has no results" }
        lappend table {*}[dict get $dco rows $range]
    }
    dco::check_table $table
    return $table
}

# TDC STEP PER TRIM CODE
# The DLL holds 8 tau1 = 9 tau2, so the step tau1 - tau2 is tau1 / 9. Line X
# decks run at a 2 ps step, which moved tau1 by 0.15 % and the conversion's
# charge by 0.3 % against 1 ps at tt. At ff a conversion at 2 ps stopped on a
# too-small time step at REF behind its 2 kOhm source, the trap ringing that
# the divider and mux benches met there, so ff keeps 1 ps.
proc measure::coarse {deck} {
    variable tdc_step
    set step [expr {[spicerun::setting corner] eq "ff" ? "1p" : $tdc_step}]
    set count [regsub -line {^\.tran 1p } $deck ".tran $step " deck]
    if {$count != 1} { error "no .tran line with a 1 ps step in the deck" }
    return $deck
}

proc measure::trim_jobs {preamble codes done} {
    set jobs {}
    foreach code $codes {
        set deck [coarse [tdc::line_x_deck $preamble $code [expr {$tdc::ref_delay + 0.8e-9}]]]
        lappend jobs [deck_job line_x_$code $deck [list measure::trim_measured $code $done]]
    }
    return $jobs
}

# Step of one code from its line X run, stored in steps; done is then called
# with the code and may queue more jobs.
proc measure::trim_measured {code done folder} {
    variable steps
    dict set steps $code [line_x_step $folder]
    return [{*}$done $code]
}

# tau1 / 9 from a line X run's X0 and X16.
proc measure::line_x_step {folder} {
    lassign [spicerun::read_table [file join $folder line_x.txt]] times x0 x16
    set mid [expr {[spicerun::setting vdd] / 2.0}]
    set tau1 [expr {([tdc::crossing $times $x16 $mid rise] - [tdc::crossing $times $x0 $mid rise]) / 16.0}]
    return [expr {$tau1 / 9.0}]
}

# Trim code whose step lies nearest the target.
proc measure::nearest_trim {steps target} {
    if {![llength $steps] || [llength $steps] % 2} { error "trim steps must be code and step pairs" }
    set best {}
    foreach {code step} $steps {
        if {![string is double -strict $step] || $step <= 0} { error "trim $code: bad step '$step'" }
        set distance [expr {abs($step - $target)}]
        if {![llength $best] || $distance < [lindex $best 1]} { set best [list $code $distance] }
    }
    return [lindex $best 0]
}

# Code whose step, interpolated as the model does between the measured codes
# (code and step in ps, in pairs), lies nearest the target.
proc measure::target_trim {trims target} {
    set set [dict create trims $trims]
    set codes [lsort -integer [dict keys $trims]]
    set best {}
    for {set code [lindex $codes 0]} {$code <= [lindex $codes end]} {incr code} {
        set distance [expr {abs([params::step $set $code] - $target)}]
        if {![llength $best] || $distance < [lindex $best 1]} { set best [list $code $distance] }
    }
    return [lindex $best 0]
}

# DLL LOCK POINT, LINES AND ARBITERS
# One worker runs the TDC's small decks at the lock trim one after another:
# the forced search for the DLL's lock point on its own deck, forced runs of
# the same deck from the fast rail down for the settling walk, both line
# decks and the arbiter deck at the lock point, and the dropout deck started
# there. The worker writes what it measured as lines_result.txt.
proc measure::lines_job {script trim} {
    set folder [file join [spicerun::setting dir] lines]
    return [script_job lines $folder $script [list lines $trim] measure::lines_measured 2]
}

proc measure::lines_measured {folder} {
    variable lines
    set lines [read_lines [file join $folder lines_result.txt]]
    return {}
}

# True once the worker's result has been read.
proc measure::dll_measured {} {
    variable lines
    return [expr {[info exists lines] && [dict size $lines]}]
}

# Runs the worker's decks in the folder SIGNOFF_DIR names and returns the
# result as read_lines gives it.
proc measure::line_decks {preamble trim vdd} {
    variable rail_steps
    variable dropout_length
    set search [lines::dll_lock $preamble $trim 0 0.40 0.41 {} dll]
    set vctrl [dict get $search vctrl]
    set rail {}
    set index 0
    foreach below $rail_steps {
        lappend rail [dll_forced $preamble $trim [expr {$vdd - $below}] rail_[incr index]]
    }
    set x [lines::line_x $preamble $trim $vctrl 0 line_x]
    set y [lines::line_y $preamble $trim $vctrl 0 line_y]
    set offsets [lines::arbiter_offsets $preamble [dict get $x edges] [dict get $y edges] 0 \
        [lrepeat 84 -2e-12] [lrepeat 84 6e-12] arbiters]
    set folder [tdc::run_deck dropout [tdc::dropout_deck $preamble $trim $vctrl $dropout_length]]
    lassign [tdc::read_dropout [file join $folder dropout.txt] $vctrl $dropout_length] drift
    return [dict create vctrl $vctrl evaluations [concat [dict get $search evaluations] $rail] \
        xtaps [dict get $x taps] ytaps [dict get $y taps] offsets $offsets drift $drift \
        dropout_seconds [dict get $tdc::costs dropout seconds]]
}

# {vctrl charge delay error} of the DLL's own deck with the control forced,
# run again for 1.4 cycles where Y9 falls after the first one's stop.
proc measure::dll_forced {preamble trim vctrl name} {
    set folder [tdc::run_deck $name [tdc::dll_loop_deck $preamble $trim fast 1 0.2e-9 $vctrl]]
    if {[catch {tdc::read_dll_forced [file join $folder dll_loop.txt]} result]} {
        set folder [tdc::run_deck ${name}_long [tdc::dll_loop_deck $preamble $trim fast 1.4 0.2e-9 $vctrl]]
        set result [tdc::read_dll_forced [file join $folder dll_loop.txt]]
    }
    return [list $vctrl {*}$result]
}

proc measure::write_lines {path result} {
    set out [open $path w]
    foreach key {vctrl drift dropout_seconds xtaps ytaps offsets evaluations} {
        puts $out [list $key [dict get $result $key]]
    }
    close $out
}

# The worker's result, every field checked: a number for vctrl, drift and
# dropout_seconds, 17 X and 10 Y tap times, 84 arbiter offsets and evaluations
# as {vctrl charge delay error}.
proc measure::read_lines {path} {
    if {![file exists $path]} { error "no line deck result $path" }
    set result [dict create]
    foreach line [split [string trim [spicerun::read_file $path]] \n] {
        if {[catch {llength $line} count] || $count != 2} { error "$path: unreadable line '$line'" }
        lassign $line key value
        if {[dict exists $result $key]} { error "$path: $key repeated" }
        dict set result $key $value
    }
    foreach {key count} {vctrl 1 drift 1 dropout_seconds 1 xtaps 17 ytaps 10 offsets 84 evaluations {}} {
        if {![dict exists $result $key]} { error "$path: no $key" }
        set values [dict get $result $key]
        if {$key eq "evaluations"} {
            set flat {}
            if {[llength $values] < 2} { error "$path: fewer than two DLL evaluations" }
            foreach evaluation $values {
                if {[llength $evaluation] != 4} { error "$path: DLL evaluation '$evaluation' is not {vctrl charge delay error}" }
                lappend flat {*}$evaluation
            }
            set values $flat
        } elseif {[llength $values] != $count} {
            error "$path: $key holds [llength $values] values, not $count"
        }
        foreach value $values {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "$path: $key has a non-number '$value'"
            }
        }
    }
    return $result
}

# Least-squares line through the thresholds, as {step offset}: its slope and
# its value at code 0.
proc measure::threshold_line {thresholds} {
    variable codes
    if {[llength $thresholds] != $codes} { error "need $codes thresholds, got [llength $thresholds]" }
    set step [dict get [tdc::linearity $thresholds] fit_step]
    set mean [expr {[tcl::mathop::+ {*}$thresholds] / double($codes)}]
    return [list $step [expr {$mean - $step * ($codes - 1) / 2.0}]]
}

# DLL SETTLING AND DROPOUT
# Slope of 9 tau2 on the control (s/V) from the evaluation nearest the lock
# point and the nearest other one at least gap away from it. The secant's
# last evaluations lie within a fraction of a millivolt of each other, too
# close for a slope.
proc measure::delay_slope {evaluations vctrl {gap 5e-3}} {
    if {![string is double -strict $vctrl]} { error "not a number: $vctrl" }
    set ranked {}
    foreach evaluation $evaluations {
        if {[llength $evaluation] ni {3 4}} { error "DLL evaluation '$evaluation' is not {vctrl charge delay ?error?}" }
        lassign $evaluation x charge delay
        foreach value [list $x $delay] {
            if {![string is double -strict $value]} { error "DLL evaluation has a non-number '$value'" }
        }
        lappend ranked [list [expr {abs($x - $vctrl)}] $x $delay]
    }
    set ranked [lsort -real -index 0 $ranked]
    lassign [lindex $ranked 0] distance x0 d0
    foreach entry [lrange $ranked 1 end] {
        lassign $entry distance x1 d1
        if {abs($x1 - $x0) >= $gap} { return [expr {($d1 - $d0) / ($x1 - $x0)}] }
    }
    error "no two DLL evaluations near $vctrl V lie $gap V apart"
}

# Change of tau2 a second in a dropout, from the control's drift over length
# and the slope of 9 tau2 on the control near the lock point.
proc measure::tau2_rate {evaluations vctrl drift length} {
    foreach value [list $vctrl $drift $length] {
        if {![string is double -strict $value]} { error "not a number: $value" }
    }
    if {$length <= 0} { error "length must be positive, not $length" }
    return [expr {[delay_slope $evaluations $vctrl] * $drift / 9.0 / $length}]
}

# The closest pair of points {x f} whose f differ in sign, as {x0 f0 x1 f1},
# or an empty list.
proc measure::bracket {points} {
    set best {}
    set points [lsort -real -index 0 $points]
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a x0 f0
        lassign $b x1 f1
        if {$f0 * $f1 <= 0 && (![llength $best] || $x1 - $x0 < [lindex $best 2] - [lindex $best 0])} {
            set best [list $x0 $f0 $x1 $f1]
        }
    }
    return $best
}

# Value of a piecewise-linear curve through points {x y ...} at x, held flat
# beyond the ends.
proc measure::interpolate {points x} {
    set points [lsort -real -index 0 $points]
    lassign [lindex $points 0] x0 y0
    if {$x <= $x0} { return $y0 }
    foreach point [lrange $points 1 end] {
        lassign $point x1 y1
        if {$x <= $x1} { return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}] }
        set x0 $x1
        set y0 $y1
    }
    return $y0
}

# Time for the control to walk from the fast rail to within the tolerance of
# its lock point, cycle by cycle, each cycle moving it by the measured charge
# over the loop capacitor. Charge and 9 tau2 are interpolated between the
# forced evaluations {vctrl charge delay ?error?} and held beyond them. The
# lock point is lock where given, since a secant search can end on one side
# of the charge's zero and a fraction of a millivolt past its last
# evaluation, and otherwise where the interpolated charge is zero.
proc measure::dll_settle {evaluations capacitance period delay_tolerance {lock {}}} {
    variable dll_cycle_limit
    if {[llength $evaluations] < 2} { error "DLL settling needs at least two evaluations" }
    if {$capacitance <= 0} { error "loop capacitance must be positive" }
    set charges {}
    set delays {}
    foreach evaluation $evaluations {
        if {[llength $evaluation] ni {3 4}} { error "DLL evaluation '$evaluation' is not {vctrl charge delay ?error?}" }
        foreach value $evaluation {
            if {![string is double -strict $value]} { error "DLL evaluation has a non-number '$value'" }
        }
        lassign $evaluation vctrl charge delay
        lappend charges [list $vctrl $charge]
        lappend delays [list $vctrl $delay]
    }
    set charges [lsort -real -index 0 $charges]
    if {$lock eq ""} {
        set lock [bracket $charges]
        if {![llength $lock]} { error "the pump's charge does not change sign over the evaluations" }
        lassign $lock x0 q0 x1 q1
        set lock [expr {$x0 - $q0 * ($x1 - $x0) / ($q1 - $q0)}]
    } elseif {![string is double -strict $lock]} {
        error "lock point is not a number: $lock"
    } elseif {$lock < [lindex $charges 0 0] - 1e-3 || $lock > [lindex $charges end 0] + 1e-3} {
        error "lock point $lock V lies more than 1 mV outside the evaluations"
    }
    set target [interpolate $delays $lock]
    set voltage [lindex $charges end 0]
    for {set cycle 0} {$cycle < $dll_cycle_limit} {incr cycle} {
        if {abs([interpolate $delays $voltage] - $target) <= $delay_tolerance} {
            return [expr {$cycle * $period}]
        }
        set voltage [expr {$voltage + [interpolate $charges $voltage] / $capacitance}]
    }
    error "DLL does not settle within $dll_cycle_limit cycles"
}

# Loop capacitor of the pump cell, read from its netlist as {cscale*VALUE}.
proc measure::pump_capacitance {path cscale} {
    foreach line [split [spicerun::read_file $path] \n] {
        if {[regexp -nocase {^C\S*\s+vctrl\s+vss\s+\{cscale\*([0-9.eE+-]+)([fpn]?)\}} $line -> value unit]} {
            set scale [dict get {f 1e-15 p 1e-12 n 1e-9 {} 1.0} [string tolower $unit]]
            return [expr {$cscale * $value * $scale}]
        }
    }
    error "no loop capacitor on vctrl in $path"
}

# DIVIDER DELAY
# The DCO stand-in is a 6.4 GHz pulse behind 2 kOhm and two inverters, the
# modulus is fixed at 16 and the output carries the TDC's and the logic's input.
# The run starts from the operating point with the stand-in low.
proc measure::divider_deck {preamble frequency stop} {
    set period [expr {1.0 / $frequency}]
    set edge 15e-12
    set width [expr {$period / 2.0 - $edge}]
    set text "divider delay\n$preamble"
    append text "Vdd vdd 0 {vdd}\nVdiv vdiv 0 {vdd}\n"
    append text "Vsrc src 0 pulse(0 {vdd} 0 $edge $edge $width $period)\nRsrc src g0 2k\n"
    append text "Ns1 g1 g0 vdd vdd pmos_lvt nfin=2\nNs2 g1 g0 0 0 nmos_lvt nfin=2\n"
    append text "Ns3 dco g1 vdd vdd pmos_lvt nfin=4\nNs4 dco g1 0 0 nmos_lvt nfin=4\n"
    foreach bit {4 3 2 1 0} {
        set value [expr {(16 >> $bit) & 1 ? "{vdd}" : "0"}]
        append text "Vd$bit s$bit 0 $value\nRd$bit s$bit d$bit 2k\n"
    }
    append text "Xdut dco d4 d3 d2 d1 d0 out vdiv 0 divider\n"
    append text "Nl1 load out vdd vdd pmos_lvt nfin=4\nNl2 load out 0 0 nmos_lvt nfin=4\n"
    append text "Cwire_g0 g0 0 {cwire}\nCwire_g1 g1 0 {cwire}\nCwire_dco dco 0 {cwire}\nCwire_out out 0 {cwire}\nCwire_load load 0 {cwire}\n"
    append text "* The shunts let the stopped TSPC nodes solve at DC.\n.option method=trap rshunt=1e9\n.tran 1p $stop 0 1p\n"
    append text ".control\nrun\nwrdata divider_delay.txt v(dco) v(out)\n.endc\n.end\n"
    return $text
}

# Delay from each DIV rising edge's DCO rising edge, the last one before it,
# averaged over the DIV edges after the first.
proc measure::edge_delay {times input output threshold} {
    set inputs [dco::rising_crossings $times $input $threshold]
    set outputs [lrange [dco::rising_crossings $times $output $threshold] 1 end]
    if {[llength $outputs] < 1} { error "fewer than two output edges" }
    set sum 0.0
    foreach edge $outputs {
        set before {}
        foreach candidate $inputs {
            if {$candidate < $edge} { set before $candidate }
        }
        if {$before eq ""} { error "no input edge before the output edge at $edge" }
        set sum [expr {$sum + $edge - $before}]
    }
    return [expr {$sum / [llength $outputs]}]
}

proc measure::divider_job {preamble vdd} {
    set frequency 6.4e9
    set deck [divider_deck $preamble $frequency [expr {50.0 / $frequency}]]
    return [deck_job divider_delay $deck [list measure::divider_measured $vdd] 1]
}

proc measure::divider_measured {vdd folder} {
    variable divider_delay
    lassign [spicerun::read_table [file join $folder divider_delay.txt]] times dco out
    set divider_delay [edge_delay $times $dco $out [expr {$vdd / 2.0}]]
    return {}
}

# PARALLEL RUNS
# A job is {name start done ?priority?}. start is a command that launches a
# child process and returns {name channel folder}, and done is called with
# the folder when the child ends. At most workers children run at a time,
# the highest priority first and otherwise in order. done returns further
# jobs, which go ahead of queued ones of the same priority. each, if given,
# is called after every done and may queue jobs in the same way. After a
# failure no job starts, the running ones are waited for and the failures are
# raised together.
proc measure::deck_job {name deck done {priority 0}} {
    return [list $name [list tdc::start $name $deck] $done $priority]
}

# A Tcl script run as a child in folder, which done reads.
proc measure::script_job {name folder script arguments done {priority 0}} {
    return [list $name [list measure::start_script $name $folder $script $arguments] $done $priority]
}

proc measure::start_script {name folder script arguments} {
    set channel [open |[list [info nameofexecutable] $script {*}$arguments 2>@1] r]
    return [list $name $channel $folder]
}

proc measure::queue_jobs {queue jobs} {
    foreach job $jobs {
        if {[llength $job] ni {3 4}} { error "a job is {name start done ?priority?}, not '[string range $job 0 80]'" }
        if {[llength $job] == 3} { lappend job 0 }
        if {![string is integer -strict [lindex $job 3]]} { error "job [lindex $job 0]: priority '[lindex $job 3]' is not an integer" }
        lappend added $job
    }
    if {![llength $jobs]} { return $queue }
    return [lsort -integer -decreasing -index 3 [concat $added $queue]]
}

proc measure::run_jobs {jobs {each {}}} {
    variable workers
    variable poll_ms
    set queue [queue_jobs {} $jobs]
    set running {}
    set failures {}
    while {[llength $running] || ([llength $queue] && ![llength $failures])} {
        while {[llength $running] < $workers && [llength $queue] && ![llength $failures]} {
            set queue [lassign $queue job]
            lassign $job name start done
            set handle [{*}$start]
            chan configure [lindex $handle 1] -blocking 0
            lappend running [list $handle $done {}]
        }
        after $poll_ms
        set still {}
        foreach entry $running {
            lassign $entry handle done output
            lassign $handle name channel folder
            append output [read $channel]
            if {![chan eof $channel]} {
                lappend still [list $handle $done $output]
                continue
            }
            chan configure $channel -blocking 1
            if {[catch {close $channel} message]} {
                lappend failures "$name: [string trim "$output $message"]"
            } elseif {[catch {queue_jobs $queue [{*}$done $folder]} queued]} {
                lappend failures "$name: $queued"
            } else {
                set queue $queued
                if {[llength $each] && [catch {queue_jobs $queue [{*}$each]} queued]} {
                    lappend failures "after $name: $queued"
                } elseif {[llength $each]} {
                    set queue $queued
                }
            }
        }
        set running $still
    }
    if {[llength $failures]} { error [join $failures \n] }
}
