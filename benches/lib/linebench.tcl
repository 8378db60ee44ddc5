if {![namespace exists ::lines]} { source [file join [file dirname [file normalize [info script]]] lines.tcl] }

namespace eval linebench {
    variable length 2e-9               ;# run limit, the decks stop once the last tap has switched
    variable reset_at 30e-12           ;# falling deck's reset
    variable taps [dict create x 16 y 9]
}

# EDGE DECKS
# Each edge has its own deck, started with the line and the trim lines at
# rest. The TRIM bank's channel charge kicks the trim lines by about 0.1 V
# over one edge through a line, and they settle back with a time constant of
# about 0.3 ns. In the TDC the falling edge starts more than a nanosecond
# after the rising one, so a falling edge run right behind the rising one
# would see a kick that the TDC does not. Both decks skip gmin stepping,
# which fails on them before source stepping solves the operating point.

# Rising deck: lines::deck as it is, run until the last tap is high.
proc linebench::rise_deck {preamble side trim vctrl} {
    variable length
    return [lines::deck $preamble $side $trim $vctrl 42 $length]
}

# Falling deck: the input latch starts set, so that the whole line is high
# at the operating point, and a reset source takes the place of the reset
# generator. The clock inputs are held low. The run stops once the last tap
# is low.
proc linebench::fall_deck {preamble side trim vctrl} {
    variable length
    variable reset_at
    variable taps
    set text [lines::deck $preamble $side $trim $vctrl 42 $length]
    set last $side[dict get $taps $side]
    set latch xlatch_[expr {$side eq "x" ? "a" : "b"}]
    set vdd [spicerun::setting vdd]
    set reset "Vsetb setb 0 $vdd\n"
    append reset "Vrstb rstb_source 0 pwl(0 $vdd [format %.6g $reset_at] $vdd [format %.6g [expr {$reset_at + $tdc::edge}]] 0)\n"
    append reset "Rrstb rstb_source rstb $tdc::source_resistance"
    set state ".ic v($latch.qa)=$vdd v($latch.qb)=0 v($latch.qab)=0 v(start_$side)=$vdd"
    set vectors {}
    for {set k 0} {$k <= [dict get $taps $side]} {incr k} { lappend vectors v($side$k) }
    set control ".control\nstop when v($last) < [format %.4g [expr {0.1 * $vdd}]]\nrun\n"
    append control "wrdata fall_$side.txt [join $vectors]\n.endc"
    set changes [dict create reset 0 clock 0 state 0]
    set result {}
    set skip 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^xreset\s} $line]} {
            lappend result $reset
            dict incr changes reset
        } elseif {[regexp {^V(ref|div) (\S+) 0 } $line -> name node]} {
            lappend result "V$name $node 0 0"
            dict incr changes clock
        } elseif {[string match ".ic *" $line]} {
            lappend result $state
            dict incr changes state
        } elseif {$line eq ".control"} {
            set skip 1
        } elseif {$skip && $line eq ".endc"} {
            set skip 0
            lappend result $control
        } elseif {!$skip} {
            lappend result $line
        }
    }
    set expected [dict create reset 1 clock [expr {$side eq "x" ? 1 : 2}] state 1]
    if {$changes ne $expected} { error "the line $side deck is not the one the falling deck expects: $changes" }
    return [join $result \n]
}

# RUNS
# Name and deck pairs, at most tdc::workers at a time. Returns the folders in
# order.
proc linebench::run {jobs} {
    set named {}
    foreach {name deck} $jobs { lappend named $name [tdc::with_rusage $deck] }
    set folders [tdc::run_parallel $named]
    foreach {name deck} $named folder $folders { tdc::record_cost $name [file join $folder $name.log] }
    return $folders
}

# Falling times of every tap of a falling deck's run.
proc linebench::read_falls {path side} {
    variable taps
    set table [spicerun::read_table $path]
    set times [lindex $table 0]
    set mid [expr {[spicerun::setting vdd] / 2.0}]
    set waves [lrange $table 1 end]
    if {[llength $waves] != [dict get $taps $side] + 1} { error "$path has [llength $waves] taps of line $side" }
    return [lmap wave $waves { tdc::crossing $times $wave $mid fall }]
}

# STAGES

# Delays of the stages between consecutive tap times.
proc linebench::stages {times} {
    if {[llength $times] < 2} { error "need at least 2 tap times, got [llength $times]" }
    foreach value $times {
        if {![string is double -strict $value]} { error "not a time: $value" }
    }
    set result {}
    foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
        lappend result [expr {$later - $earlier}]
    }
    return $result
}

# Mean stage delay, the line's tau.
proc linebench::mean {stages} {
    if {![llength $stages]} { error "no stages" }
    return [expr {[tcl::mathop::+ {*}$stages] / double([llength $stages])}]
}

# Largest distance of a stage delay from the line's mean, with the stage
# (counted from 1) at which it lies, as {deviation stage}.
proc linebench::deviation {stages} {
    set tau [mean $stages]
    set worst 0.0
    set where 0
    set stage 0
    foreach delay $stages {
        incr stage
        if {abs($delay - $tau) > $worst} {
            set worst [expr {abs($delay - $tau)}]
            set where $stage
        }
    }
    return [list $worst $where]
}

# DLL REACH
# Margin by which 8/9 tau1 lies inside line Y's range, from tau2 at the
# slow end (vctrl at 0 V) to tau2 at the fast end (vctrl at vdd), in % of
# 8/9 tau1: the nearer end's distance, negative outside. A range whose ends
# are the wrong way round has no inside, so its margin is negative.
proc linebench::reach {tau1 slow fast} {
    foreach value [list $tau1 $slow $fast] {
        if {![string is double -strict $value] || $value <= 0} { error "not a delay: $value" }
    }
    set target [expr {8.0 * $tau1 / 9.0}]
    return [expr {100.0 * min($slow - $target, $target - $fast) / $target}]
}
