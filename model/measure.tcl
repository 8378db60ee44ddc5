namespace eval measure {
    variable edge 10e-12
    variable lead 100e-12
    variable step_limit 2e-12           ;# the ring stops with much longer steps
    variable fine_top 511
    variable skip_periods 1.2
    variable cycles 2
    variable dll_tolerance_lsb 0.1
    variable dll_cycle_limit 2000
}

# DCO TUNING TABLE

# Code bits behind 2 kOhm with 10 ps edges, as the logic drives them. One
# setting is {band fine start stop}.
proc measure::bit_waveform {settings name bit vdd} {
    variable edge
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
    return "pwl([join $points])"
}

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
            append text "v$bus$bit ${bus}${bit}_drive 0 [bit_waveform $settings $bus $bit $vdd]\n"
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

proc measure::run_dco {preamble name settings step vdd} {
    spicerun::run $name [dco_deck $preamble $name $settings $step $vdd]
    return [spicerun::read_table [file join [spicerun::setting dir] $name.txt]]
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

# Every band at fine 0 and 511, in GHz, as a list indexed by band of
# {f_fine0 f_fine511}. A probe of each range's ends sizes the windows.
proc measure::dco_table {preamble vdd} {
    variable lead
    variable step_limit
    variable fine_top
    variable cycles
    set threshold [expr {$vdd / 2.0}]
    set settings {}
    set time $lead
    for {set range 0} {$range < 4} {incr range} {
        foreach {band fine} [list [expr {32 * $range}] $fine_top [expr {32 * $range + 31}] 0] {
            lappend settings [list $band $fine $time [expr {$time + 2e-9}] 0.4e-9]
            set time [expr {$time + 2e-9}]
        }
    }
    set probe [setting_frequencies [run_dco $preamble dco_probe $settings $step_limit $vdd] $settings $threshold 1]
    foreach setting $settings frequency $probe {
        set probe_period([lindex $setting 0]) [expr {1.0 / $frequency}]
    }

    set table {}
    for {set range 0} {$range < 4} {incr range} {
        set slow $probe_period([expr {32 * $range}])
        set fast $probe_period([expr {32 * $range + 31}])
        set settings [range_settings $range $slow $fast]
        set step [expr {min($step_limit, $fast / 40)}]
        set columns [run_dco $preamble dco_range$range $settings $step $vdd]
        foreach {high low} [setting_frequencies $columns $settings $threshold $cycles] {
            lappend table [list [expr {$high / 1e9}] [expr {$low / 1e9}]]
        }
    }
    dco::check_table $table
    return $table
}

# TDC STEP PER TRIM CODE
# The DLL holds 8 tau1 = 9 tau2, so the step tau1 - tau2 is tau1 / 9.
proc measure::trim_steps {preamble codes} {
    set result {}
    foreach code $codes {
        set tau1 [tdc::line_x_delay $preamble $code]
        lappend result $code [expr {$tau1 / 9.0}]
    }
    return $result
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

# DLL LOCK POINT AND SETTLING

# 1/D - 1/(D - Q/I), where D is 9 tau2 on falling edges and Q the pump's net
# charge a cycle. It is close to linear in the control voltage and is zero
# where the charge is.
proc measure::speed_error {delay charge current} {
    set target [expr {$delay - $charge / $current}]
    if {$delay <= 0 || $target <= 0} { error "no line Y delay matches a charge of $charge C" }
    return [expr {1.0 / $delay - 1.0 / $target}]
}

# Conversions from the fast rail, where the DLL starts, toward the lock
# point, each with the control forced. Each conversion of the whole TDC costs
# two to three CPU minutes, so the search stops once the speed error changes
# sign between two conversions after at least three, and the lock point is
# the zero of the line between those two. Returns a dict: vctrl at lock, the
# evaluations as {vctrl charge delay} and the conversion nearest the lock
# point.
proc measure::dll_search {preamble trim vdd {current 8e-6} {limit 5}} {
    set evaluations {}
    set points {}
    set conversions {}
    set next [list $vdd [expr {$vdd - 0.15}]]
    while 1 {
        foreach x $next {
            set result [tdc::evaluate $preamble $trim $x dll_[llength $evaluations]]
            set delay [expr {[lindex [dict get $result fall_y] 9] - [lindex [dict get $result fall_y] 0]}]
            lappend evaluations [list $x [dict get $result charge] $delay]
            lappend points [list $x [speed_error $delay [dict get $result charge] $current]]
            lappend conversions $result
        }
        set bracket [bracket $points]
        if {[llength $bracket] && [llength $points] >= 3} { break }
        if {[llength $points] >= $limit} { error "DLL search: no lock point in $limit conversions: $evaluations" }
        lassign [lindex $points end-1] x0 f0
        lassign [lindex $points end] x1 f1
        if {$f1 == $f0} { error "DLL search: flat speed error at $x0 and $x1 V" }
        set next [list [expr {min(max($x1 - $f1 * ($x1 - $x0) / ($f1 - $f0), 0.0), $vdd)}]]
    }
    lassign $bracket x0 f0 x1 f1
    set vctrl [expr {$x0 - $f0 * ($x1 - $x0) / ($f1 - $f0)}]
    set nearest 0
    set index 0
    foreach point $points {
        if {abs([lindex $point 0] - $vctrl) < abs([lindex $points $nearest 0] - $vctrl)} { set nearest $index }
        incr index
    }
    return [dict create vctrl $vctrl evaluations $evaluations last [lindex $conversions $nearest]]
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
# conversions, and the lock point is where the interpolated charge is zero.
proc measure::dll_settle {evaluations capacitance period delay_tolerance} {
    variable dll_cycle_limit
    if {[llength $evaluations] < 2} { error "DLL settling needs at least two conversions" }
    if {$capacitance <= 0} { error "loop capacitance must be positive" }
    set charges {}
    set delays {}
    foreach evaluation $evaluations {
        if {[llength $evaluation] != 3} { error "DLL conversion '$evaluation' is not {vctrl charge delay}" }
        foreach value $evaluation {
            if {![string is double -strict $value]} { error "DLL conversion has a non-number '$value'" }
        }
        lassign $evaluation vctrl charge delay
        lappend charges [list $vctrl $charge]
        lappend delays [list $vctrl $delay]
    }
    set charges [lsort -real -index 0 $charges]
    set lock [bracket $charges]
    if {![llength $lock]} { error "the pump's charge does not change sign over the conversions" }
    lassign $lock x0 q0 x1 q1
    set lock [expr {$x0 - $q0 * ($x1 - $x0) / ($q1 - $q0)}]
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
proc measure::divider_deck {preamble frequency stop} {
    set period [expr {1.0 / $frequency}]
    set edge 15e-12
    set width [expr {$period / 2.0 - $edge}]
    set text "divider delay\n$preamble"
    append text "Vdd vdd 0 pwl(0 0 50p {vdd})\nVdiv vdiv 0 pwl(0 0 50p {vdd})\n"
    append text "Vsrc src 0 pulse(0 {vdd} 0 $edge $edge $width $period)\nRsrc src g0 2k\n"
    append text "Ns1 g1 g0 vdd vdd pmos_lvt nfin=2\nNs2 g1 g0 0 0 nmos_lvt nfin=2\n"
    append text "Ns3 dco g1 vdd vdd pmos_lvt nfin=4\nNs4 dco g1 0 0 nmos_lvt nfin=4\n"
    foreach bit {4 3 2 1 0} {
        set value [expr {(16 >> $bit) & 1 ? "pwl(0 0 50p {vdd})" : "0"}]
        append text "Vd$bit s$bit 0 $value\nRd$bit s$bit d$bit 2k\n"
    }
    append text "Xdut dco d4 d3 d2 d1 d0 out vdiv 0 divider\n"
    append text "Nl1 load out vdd vdd pmos_lvt nfin=4\nNl2 load out 0 0 nmos_lvt nfin=4\n"
    append text "Cwire_g0 g0 0 {cwire}\nCwire_g1 g1 0 {cwire}\nCwire_dco dco 0 {cwire}\nCwire_out out 0 {cwire}\nCwire_load load 0 {cwire}\n"
    append text ".option method=trap\n.tran 1p $stop 0 1p uic\n"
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

proc measure::divider_delay {preamble vdd} {
    set frequency 6.4e9
    set stop [expr {50.0 / $frequency}]
    spicerun::run divider_delay [divider_deck $preamble $frequency $stop]
    lassign [spicerun::read_table [file join [spicerun::setting dir] divider_delay.txt]] times dco out
    return [edge_delay $times $dco $out [expr {$vdd / 2.0}]]
}
