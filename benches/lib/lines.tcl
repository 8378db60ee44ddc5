if {![namespace exists ::tdc]} { source [file join [file dirname [file normalize [info script]]] tdc.tcl] }
source [file join [file dirname [file normalize [info script]]] mismatch.tcl]

namespace eval lines {
    variable window [dict create x 0.65e-9 y 0.5e-9]  ;# line deck length after REF
    variable arbiter_span 3e-12         ;# bisection half-span about a start
    variable arbiter_resolution 0.05e-12
    variable arbiter_settle 150e-12     ;# decision read this long after X
    variable arbiter_start 80e-12       ;# X input's mid crossing
    variable searches [dict create]     ;# DLL searches by tag
}

# TDC ASSEMBLY
# The line decks are cut from the assembled TDC's own subcircuit, so that
# they follow every change to it and name each instance as the TDC does.

proc lines::files {preamble} {
    return [kadra::netlist_files $preamble]
}

proc lines::assembly {preamble} {
    set cells [mismatch::subcircuits [files $preamble]]
    if {![dict exists $cells tdc]} { error "no tdc subcircuit in the netlist" }
    return [lindex [dict get $cells tdc] 1]
}

# Deck instance -> path in the whole TDC's conversion deck, for the draws.
proc lines::places {preamble} {
    set places [dict create xbias xbias]
    foreach line [assembly $preamble] {
        set name [string tolower [lindex $line 0]]
        if {[string match x* $name]} { dict set places $name xtdc.$name }
    }
    return $places
}

proc lines::ground {line} {
    return [join [lmap token [regexp -all -inline {\S+} $line] { expr {$token eq "vss" ? "0" : $token} }]]
}

# Arbiter lines of the assembly as {m line i j}.
proc lines::arbiter_lines {preamble} {
    set result {}
    foreach line [assembly $preamble] {
        if {[regexp -nocase {^xarbiter([0-9]+)\s+x([0-9]+)\s+y([0-9]+)\s} $line -> m i j]} {
            lappend result [list $m $line $i $j]
        }
    }
    if {[llength $result] != 84} { error "the tdc subcircuit has [llength $result] arbiters, not 84" }
    return $result
}

# Tap loads of one line at the lock code. An arbiter whose own input rises
# first carries the other input low, as a real latch, and one whose other
# input is already high is the dummy that has the same gates.
proc lines::tap_loads {preamble side code} {
    set text ""
    foreach entry [arbiter_lines $preamble] {
        lassign $entry m line i j
        set first [expr {$side eq "x" ? $m < $code : $m >= $code}]
        set tokens [regexp -all -inline {\S+} [ground $line]]
        if {$first} {
            lset tokens [expr {$side eq "x" ? 2 : 1}] 0
            append text "[join $tokens]\nCwire_q$m q$m 0 {cwire}\n"
        } else {
            set tap [expr {$side eq "x" ? "x$i" : "y$j"}]
            append text "Xload${m}_$side $tap vdd 0 tdc_dummy\n"
        }
    }
    return $text
}

# LINE DECKS
# One line from the TDC's own input latch to its end stage, with the reset
# generator, the bias block, the trim lines' drivers, the DLL's follower, the tap fill, the detector on
# its tap (other input low) and the arbiters as tap_loads gives them. The
# control is forced to vctrl. The taps' rising times follow REF (line X) or
# DIV (line Y) as a conversion reads them.
proc lines::deck {preamble side trim vctrl {code 42} {length {}}} {
    variable window
    if {$length eq ""} { set length [dict get $window $side] }
    if {$side ni {x y}} { error "side must be x or y, not $side" }
    set keep [expr {$side eq "x" ? {^x(reset|latch_a|drive_x|line_x|dx|trim|follower)} \
        : {^x(reset|latch_b|drive_y|line_y|dy|trim|follower)}}]
    set text "tdc line $side\n$preamble[tdc::options]"
    append text "Vdd vdd 0 {vdd}\n"
    append text [tdc::clock_source ref ref $tdc::ref_delay]
    if {$side eq "y"} { append text [tdc::clock_source div div [expr {$tdc::ref_delay + $tdc::div_lag}]] }
    append text [tdc::trim_sources $trim]
    append text "Vforce vctrl 0 $vctrl\n"
    append text "Xbias vbiasn vbiasp vdd 0 bias\n"
    set nets {}
    foreach line [assembly $preamble] {
        if {[regexp -nocase $keep [lindex $line 0]]} {
            append text [ground $line]\n
            lappend nets {*}[lrange [regexp -all -inline {\S+} [string tolower $line]] 1 end-1]
        }
    }
    if {$side eq "x"} {
        append text "Xdetector x8 0 upb dn vdd 0 dll_pd\n"
    } else {
        append text "Xdetector 0 y9 upb dn vdd 0 dll_pd\n"
    }
    lappend nets upb dn
    append text [tap_loads $preamble $side $code]

    # Wire loads of the assembly's nets that the deck holds
    foreach line [assembly $preamble] {
        if {[regexp -nocase {^c\S*\s+(\S+)\s+(?:0|vss)\s} $line -> net] && [string tolower $net] in $nets} {
            append text [ground $line]\n
        }
    }
    set taps [expr {$side eq "x" ? 16 : 9}]
    # The input latch starts cleared. Its whole state is given, down to the
    # line's start, because qa alone left the operating point unsolved at ff
    # with some seeds' offsets.
    set latch xlatch_[expr {$side eq "x" ? "a" : "b"}]
    set vdd [spicerun::setting vdd]
    append text ".ic v($latch.qa)=0 v($latch.qb)=$vdd v($latch.qab)=$vdd v(start_$side)=0\n"
    append text ".tran 1p [expr {$tdc::ref_delay + $length}]\n"
    set vectors [list v(ref)]
    if {$side eq "y"} { lappend vectors v(div) }
    for {set k 0} {$k <= $taps} {incr k} { lappend vectors v($side$k) }
    # The run ends once the last tap is high.
    set last "v($side$taps)"
    append text ".control\nstop when $last > [format %.4g [expr {0.9 * [spicerun::setting vdd]}]]\nrun\nwrdata line_$side.txt [join $vectors]\n.endc\n.end\n"
    return $text
}

# The deck with one seed's offsets on every device, or as it is for seed 0.
proc lines::with_seed {preamble deck seed} {
    if {$seed == 0} { return $deck }
    return [mismatch::apply $deck [files $preamble] $seed [places $preamble]]
}

# Rising tap times after their clock's edge, and each tap's edge as
# {times values} about its mid crossing, from a line deck's output.
proc lines::read {path side} {
    set table [spicerun::read_table $path]
    set times [lindex $table 0]
    set mid [expr {[spicerun::setting vdd] / 2.0}]
    set ref_rise [lindex [tdc::rising_edges $times [lindex $table 1] $mid] 0]
    if {$ref_rise eq ""} { error "no REF edge in $path" }
    set column 2
    set clock $ref_rise
    if {$side eq "y"} {
        set clock [tdc::crossing $times [lindex $table 2] $mid rise $ref_rise]
        incr column
    }
    set taps {}
    set edges {}
    foreach wave [lrange $table $column end] {
        set up [tdc::crossing $times $wave $mid rise $clock]
        lappend taps [expr {$up - $clock}]
        lappend edges [edge $times $wave $up]
    }
    set count [expr {$side eq "x" ? 17 : 10}]
    if {[llength $taps] != $count} { error "$path has [llength $taps] taps of line $side, not $count" }
    return [dict create taps $taps edges $edges]
}

# Points of a rising edge within 40 ps of its mid crossing, with time from it.
proc lines::edge {times values mid_time {half 40e-12}} {
    set points {}
    foreach t $times v $values {
        if {abs($t - $mid_time) <= $half} { lappend points [expr {$t - $mid_time}] $v }
    }
    if {[llength $points] < 8} { error "too few points on the edge at $mid_time" }
    return $points
}

# Line X's tap times at one trim code, and tau1 over its 16 stages.
proc lines::line_x {preamble trim vctrl seed name} {
    set result [run_line $preamble x $trim $vctrl $seed $name]
    set taps [dict get $result taps]
    dict set result tau [expr {([lindex $taps 16] - [lindex $taps 0]) / 16.0}]
    return $result
}

proc lines::line_y {preamble trim vctrl seed name} {
    return [run_line $preamble y $trim $vctrl $seed $name]
}

# A line deck's run, again for longer where the last tap has not risen. With
# offsets a line can run at twice its nominal delay, so the second run's
# length follows the taps that the first one reached.
proc lines::run_line {preamble side trim vctrl seed name} {
    variable window
    set length [dict get $window $side]
    set folder [tdc::run_deck $name [with_seed $preamble [deck $preamble $side $trim $vctrl 42 $length] $seed]]
    set path [file join $folder line_$side.txt]
    if {![catch {read $path $side} result]} { return $result }
    set reached [reached $path $side]
    if {[llength $reached] < 3} { error "$name: line $side reached only [llength $reached] taps in [format %.2f [expr {$length * 1e9}]] ns" }
    set stage [expr {([lindex $reached end] - [lindex $reached 0]) / double([llength $reached] - 1)}]
    set taps [expr {$side eq "x" ? 16 : 9}]
    set length [expr {[lindex $reached 0] + ($taps + 3) * $stage + ($side eq "y" ? $tdc::div_lag : 0) + 0.1e-9}]
    set folder [tdc::run_deck ${name}_long [with_seed $preamble [deck $preamble $side $trim $vctrl 42 $length] $seed]]
    return [read [file join $folder line_$side.txt] $side]
}

# Rising times of the taps that a line deck's run reached, after its clock.
proc lines::reached {path side} {
    set table [spicerun::read_table $path]
    set times [lindex $table 0]
    set mid [expr {[spicerun::setting vdd] / 2.0}]
    set clock [lindex [tdc::rising_edges $times [lindex $table 1] $mid] 0]
    set column 2
    if {$side eq "y"} {
        set clock [tdc::crossing $times [lindex $table 2] $mid rise $clock]
        incr column
    }
    set taps {}
    foreach wave [lrange $table $column end] {
        if {[catch {tdc::crossing $times $wave $mid rise $clock} up]} break
        lappend taps [expr {$up - $clock}]
    }
    return $taps
}

# TRIM
# The code whose tau1 lies nearest 9 steps, as the calibration picks it. The
# search runs start, then each next code where the secant through the two
# codes nearest the target meets it in 1/tau1 (tau1 falls nearly as the
# inverse of the trim DAC's current), or from one code by the slope of tau1
# on the code, until two neighbours bracket the target, an end is reached or
# a code lies within half a step of the slope from the target. Returns the
# code, tau1 by code and the runs' results by code.
proc lines::trim_search {preamble vctrl seed start slope {tag trim} {known {}}} {
    set target [expr {9 * $tdc::step_target}]
    if {![string is double -strict $slope] || $slope >= 0} { error "tau1 must fall with the trim code, slope $slope" }
    set code $start
    set runs [dict create]
    while {[dict size $runs] < 8} {
        if {![dict exists $known $code]} {
            dict set runs $code [line_x $preamble $code $vctrl $seed ${tag}_$code]
            dict set known $code [dict get $runs $code tau]
        }
        set best [nearest_trim $known $target]
        if {$best eq "" && abs([dict get $known $code] - $target) <= 0.5 * abs($slope)} { set best $code }
        if {$best ne ""} { return [list $best $known $runs] }
        set code [next_trim $known $target $slope]
        if {$code eq ""} break
    }

    # A DAC that is not monotonic under offsets can leave no bracket; the
    # nearest code run then stands.
    set ranked [lsort -real -index 1 [lmap run [dict keys $runs] { list $run [expr {abs([dict get $known $run] - $target)}] }]]
    return [list [lindex $ranked 0 0] $known $runs]
}

# The nearer of two neighbouring codes that bracket the target, an end code
# that cannot reach it, or "" while neither is known.
proc lines::nearest_trim {known target} {
    foreach code [lsort -integer [dict keys $known]] {
        set tau [dict get $known $code]
        if {$code == 0 && $tau < $target} { return 0 }
        if {$code == 31 && $tau > $target} { return 31 }
        if {[dict exists $known [expr {$code + 1}]]} {
            set next [dict get $known [expr {$code + 1}]]
            if {$tau >= $target && $next <= $target} {
                return [expr {$tau - $target <= $target - $next ? $code : $code + 1}]
            }
        }
    }
    return ""
}

proc lines::next_trim {known target slope} {
    set ranked [lsort -real -index 1 [lmap code [dict keys $known] {
        list $code [expr {abs([dict get $known $code] - $target)}]
    }]]
    set near [lindex $ranked 0 0]
    set tau [dict get $known $near]
    if {[llength $ranked] >= 2} {
        set other [lindex $ranked 1 0]
        set inverse [expr {1.0 / [dict get $known $other] - 1.0 / $tau}]
        if {$inverse != 0} {
            set guess [expr {$near + ($other - $near) * (1.0 / $target - 1.0 / $tau) / $inverse}]
        } else {
            set guess [expr {$near + ($target - $tau) / $slope}]
        }
    } else {
        set guess [expr {$near + ($target - $tau) / $slope}]
    }
    set next [expr {max(0, min(31, round($guess)))}]
    if {![dict exists $known $next]} { return $next }
    set direction [expr {$tau > $target ? 1 : -1}]
    for {set next [expr {$near + $direction}]} {$next >= 0 && $next <= 31} {incr next $direction} {
        if {![dict exists $known $next]} { return $next }
    }
    return ""
}

# ARBITER OFFSETS
# All 84 arbiters in one deck, each driven by copies of its own taps' edges
# from the line decks, so that its inputs have the slopes they have in the
# TDC. Each arbiter's skew is bisected on its own, all in the same runs. The
# copies are behavioural sources, because the breakpoints of 168 PWL
# sources at as many skews cost about 10,000 time points a run.
proc lines::arbiter_deck {preamble xedges yedges skews stop} {
    variable arbiter_start
    set text "tdc arbiters\n$preamble[tdc::options]"
    append text "Vdd vdd 0 {vdd}\n"
    foreach entry [arbiter_lines $preamble] skew $skews {
        lassign $entry m line i j
        append text "Bx$m ax$m 0 V=pwl(time,[pwl [lindex $xedges $i] $arbiter_start])\n"
        append text "By$m ay$m 0 V=pwl(time,[pwl [lindex $yedges $j] [expr {$arbiter_start + $skew}]])\n"
        append text "Xarbiter$m ax$m ay$m q$m vdd 0 tdc_latch\n"
        append text "Cwire_q$m q$m 0 {cwire}\n"
    }
    append text ".tran 1p $stop\n"
    set vectors [lmap entry [arbiter_lines $preamble] { format v(q%d) [lindex $entry 0] }]
    append text ".control\nrun\nwrdata arbiters.txt [join $vectors]\n.endc\n.end\n"
    return $text
}

# PWL points of an edge placed with its mid crossing at time at.
proc lines::pwl {edge at} {
    set points {}
    set first [expr {$at + [lindex $edge 0]}]
    if {$first <= 0} { error "edge starts before time 0" }
    lappend points 0 [format %.5g [lindex $edge 1]]
    foreach {t v} $edge { lappend points [format %.6g [expr {$at + $t}]] [format %.5g $v] }
    return [join $points ","]
}

# Skew of Y after X at which each arbiter balances, by bisection between
# low and high (lists of 84), every arbiter in the same runs. An arbiter that
# decided the same way at every trial may lie beyond its bracket, which then
# grows by its first width on that side, at most twice, while the others are
# held. The grown bracket keeps the last trial's interval, where the offset
# can still lie. Returns the offsets, Inf or -Inf for a stuck arbiter.
proc lines::arbiter_offsets {preamble xedges yedges seed low high {tag arbiters}} {
    variable arbiter_resolution
    variable arbiter_settle
    variable arbiter_start
    set places [places $preamble]
    set run 0
    for {set round 0} {$round < 3} {incr round} {
        set fired_seen [lrepeat 84 0]
        set held_seen [lrepeat 84 0]
        set width [lmap a $low b $high { expr {$b - $a} }]
        while {[tcl::mathfunc::max {*}[lmap a $low b $high { expr {$b - $a} }]] > $arbiter_resolution} {
            set skews [lmap a $low b $high { expr {($a + $b) / 2.0} }]
            set stop [expr {$arbiter_start + max(0.0, [tcl::mathfunc::max {*}$skews]) + $arbiter_settle}]
            set deck [arbiter_deck $preamble $xedges $yedges $skews $stop]
            if {$seed != 0} { set deck [mismatch::apply $deck [files $preamble] $seed $places] }
            set folder [tdc::run_deck ${tag}_[incr run] $deck]
            set fired [read_decisions [file join $folder arbiters.txt]]
            for {set k 0} {$k < 84} {incr k} {
                set middle [lindex $skews $k]
                if {[lindex $low $k] + $arbiter_resolution >= [lindex $high $k]} continue
                if {[lindex $fired $k]} {
                    lset high $k $middle
                    lset fired_seen $k 1
                } else {
                    lset low $k $middle
                    lset held_seen $k 1
                }
            }
        }
        set outside 0
        for {set k 0} {$k < 84} {incr k} {
            set span [lindex $width $k]
            if {$span <= $arbiter_resolution} continue
            if {![lindex $held_seen $k]} {
                lset low $k [expr {[lindex $low $k] - $span}]
                incr outside
            } elseif {![lindex $fired_seen $k]} {
                lset high $k [expr {[lindex $high $k] + $span}]
                incr outside
            }
        }
        if {!$outside} { return [centres $low $high] }
        # Arbiters already resolved keep a zero-width bracket.
        for {set k 0} {$k < 84} {incr k} {
            if {[lindex $high $k] - [lindex $low $k] <= $arbiter_resolution} {
                set centre [expr {([lindex $low $k] + [lindex $high $k]) / 2.0}]
                lset low $k $centre
                lset high $k $centre
            }
        }
    }

    # An arbiter that still decides one way at every skew is stuck: its
    # offset is taken as infinite, on the side it never reached.
    set offsets [centres $low $high]
    for {set k 0} {$k < 84} {incr k} {
        if {[lindex $high $k] - [lindex $low $k] <= $arbiter_resolution} continue
        if {![lindex $held_seen $k]} { lset offsets $k -Inf }
        if {![lindex $fired_seen $k]} { lset offsets $k Inf }
    }
    return $offsets
}

proc lines::centres {low high} {
    return [lmap a $low b $high { expr {($a + $b) / 2.0} }]
}

# Transitions of the TDC's code, the ones count of the 84 arbiters: the
# finite thresholds in rising order. A stuck arbiter adds no transition.
proc lines::transitions {thresholds} {
    set finite {}
    foreach threshold $thresholds {
        if {![string is double -strict $threshold]} { error "threshold is not a number: $threshold" }
        if {$threshold != Inf && $threshold != -Inf} { lappend finite $threshold }
    }
    return [lsort -real $finite]
}

# Whether each arbiter fired (X first) at the end of an arbiter deck's run.
proc lines::read_decisions {path} {
    set table [spicerun::read_table $path]
    set mid [expr {[spicerun::setting vdd] / 2.0}]
    set fired {}
    foreach wave [lrange $table 1 end] {
        set last [lindex $wave end]
        if {abs($last - $mid) < 0.25 * [spicerun::setting vdd]} { error "an arbiter is still undecided at the end of $path" }
        lappend fired [expr {$last > $mid}]
    }
    if {[llength $fired] != 84} { error "$path holds [llength $fired] arbiters, not 84" }
    return $fired
}

# COMPOSITION
# Thresholds of the 84 arbiters from both lines' tap times and each
# arbiter's own offset.
proc lines::thresholds {xtaps ytaps offsets} {
    return [tdc::thresholds $xtaps $ytaps $offsets]
}

# NOMINAL TRIM
# From the trim DAC's middle code, with a first slope of about 2 % of tau1 a
# code, the DAC's design span of 0.8 to 1.47 times over 31 codes. Returns
# the code, the runs as code -> tau1, and tau1's slope at the code.
proc lines::nominal_trim {preamble vctrl {tag trim}} {
    set target [expr {9 * $tdc::step_target}]
    lassign [trim_search $preamble $vctrl 0 16 [expr {-0.02 * $target}] $tag] code known runs
    set slope [expr {-0.02 * $target}]
    foreach other [list [expr {$code + 1}] [expr {$code - 1}]] {
        if {[dict exists $known $other]} {
            set slope [expr {([dict get $known $other] - [dict get $known $code]) / double($other - $code)}]
            break
        }
    }
    return [list $code $known $slope]
}

# DLL LOCK POINT
# Forced search on the DLL's own deck (tdc::dll_loop_deck) with one seed's
# offsets, as tdc::dll_loop_lock runs it: the secant on line Y's speed error
# that zeroes the pump's net charge over a period, from two points, or from
# one and a Newton step on a known slope. Returns a dict with vctrl, the
# evaluations {vctrl charge delay error}, the sensitivity of 9 tau2 on
# falling edges to vctrl between the first two and the speed error's slope
# between the last two.
proc lines::dll_lock {preamble trim seed first {second {}} {slope {}} {tag dll}} {
    variable searches
    if {[dict exists $searches $tag]} { error "a DLL search $tag is running" }
    dict set searches $tag [dict create preamble $preamble trim $trim seed $seed count 0 charges {} delays {} speeds {}]
    try {
        if {$second eq ""} {
            if {![string is double -strict $slope] || $slope == 0} { error "a search from one point needs the slope of the speed error" }
            set second [expr {$first + [tdc::newton_step [dll_error $tag $first] $slope $tdc::lock_tolerance 0.01]}]
        }
        set command [list lines::dll_error $tag]
        lassign [tdc::find_zero $command $first $second $tdc::lock_tolerance 16 0.0 [spicerun::setting vdd]] vctrl
        set search [dict get $searches $tag]
    } finally {
        dict unset searches $tag
    }
    lassign [lindex [dict get $search delays] 0] v0 d0
    lassign [lindex [dict get $search delays] 1] v1 d1
    lassign [lindex [dict get $search speeds] end-1] v2 f2
    lassign [lindex [dict get $search speeds] end] v3 f3
    return [dict create vctrl $vctrl evaluations [dict get $search charges] \
        sensitivity [expr {($d1 - $d0) / ($v1 - $v0)}] slope [expr {($f3 - $f2) / ($v3 - $v2)}]]
}

# Speed error of line Y at a forced control, each control run once. Each
# search keeps its own state under its tag, because the seeds' searches run
# side by side as chains.
proc lines::dll_error {tag vctrl} {
    variable searches
    foreach entry [dict get $searches $tag speeds] {
        if {[lindex $entry 0] == $vctrl} { return [lindex $entry 1] }
    }
    dict set searches $tag count [set count [expr {[dict get $searches $tag count] + 1}]]
    set preamble [dict get $searches $tag preamble]
    set trim [dict get $searches $tag trim]
    set seed [dict get $searches $tag seed]
    set name ${tag}_$count
    set deck [with_seed $preamble [tdc::dll_loop_deck $preamble $trim fast 1 0.2e-9 $vctrl] $seed]
    set folder [tdc::run_deck $name $deck]
    if {[catch {tdc::read_dll_forced [file join $folder dll_loop.txt]} result]} {
        set deck [with_seed $preamble [tdc::dll_loop_deck $preamble $trim fast 1.4 0.2e-9 $vctrl] $seed]
        set result [tdc::read_dll_forced [file join [tdc::run_deck ${name}_long $deck] dll_loop.txt]]
    }
    lassign $result charge delay error
    set speed [speed_error $delay $charge $tdc::pump_current]
    dict set searches $tag charges [linsert [dict get $searches $tag charges] end [list $vctrl $charge $delay $error]]
    dict set searches $tag delays [linsert [dict get $searches $tag delays] end [list $vctrl $delay]]
    dict set searches $tag speeds [linsert [dict get $searches $tag speeds] end [list $vctrl $speed]]
    return $speed
}

# tdc::speed_error, carried on where the charge asks for a line Y faster
# than any delay. With offsets the DLL can lack a lock point inside its
# control range, and the search must then end at the rail that the pump
# drives it to rather than fail.
proc lines::speed_error {delay charge current} {
    if {$delay <= 0} { error "line Y's delay is not positive: $delay" }
    if {$delay - $charge / $current > 0} { return [tdc::speed_error $delay $charge $current] }
    return [expr {-10.0 / $delay}]
}

# COMPOSITION CHECK
# Whole-TDC conversions in a row, each at its own DIV lag, with one seed's
# offsets on every device. The deck is the tdc bench's conversion deck with
# DIV's source replaced and both input latches' whole state given, as in
# the line decks.
proc lines::conversions_deck {preamble trim vctrl lags seed {stop {}}} {
    set count [llength $lags]
    if {$stop eq ""} { set stop [expr {$tdc::ref_delay + $count * $tdc::ref_period + 50e-12}] }
    set deck [tdc::conversion_deck $preamble $trim $vctrl $stop]
    set vdd [spicerun::setting vdd]
    set points [list 0 0]
    set k 0
    foreach lag $lags {
        set rise [expr {$tdc::ref_delay + $k * $tdc::ref_period + $lag}]
        set fall [expr {$rise + $tdc::edge + $tdc::ref_period / 2 - $tdc::edge}]
        lappend points $rise 0 [expr {$rise + $tdc::edge}] $vdd $fall $vdd [expr {$fall + $tdc::edge}] 0
        incr k
    }
    set source "Vdiv div_source 0 pwl([join [lmap p $points { format %.6g $p }] " "])"
    set found 0
    set lines [lmap line [split $deck \n] {
        if {[string match "Vdiv div_source *" $line]} { incr found; set source } else { set line }
    }]
    if {$found != 1} { error "no DIV source in the conversion deck" }
    set state ".ic"
    foreach {latch line} {xlatch_a x xlatch_b y} {
        append state " v(xtdc.$latch.qb)=$vdd v(xtdc.$latch.qab)=$vdd v(xtdc.start_$line)=0"
    }
    set lines [linsert $lines [lsearch -glob $lines ".tran *"] $state]
    set deck [join $lines \n]
    return [with_seed $preamble $deck $seed]
}

# Largest difference of the composed thresholds from those of each
# conversion's own tap times (with the composed offsets), in steps, over
# the thresholds within near codes of the conversion's own code, and over
# all 84, and the arbiters whose decision disagrees with a composed
# threshold that lies more than margin steps from the conversion's lag.
# Which arbiters have fired loads the taps, so a conversion's taps give the
# thresholds that decide its own code; a threshold far from its lag only
# acts when the lag is near it, with other arbiters fired.
proc lines::compare {thresholds offsets step results {near 4} {margin 0.2}} {
    set worst 0.0
    set worst_all 0.0
    set misses 0
    foreach result $results {
        set own [tdc::thresholds [dict get $result rise_x] [dict get $result rise_y] $offsets]
        set code [tcl::mathop::+ {*}[dict get $result code]]
        set m 0
        foreach a $thresholds b $own {
            if {$a == Inf || $a == -Inf} { incr m; continue }
            set difference [expr {abs($a - $b) / $step}]
            set worst_all [expr {max($worst_all, $difference)}]
            if {abs($m - $code) <= $near} { set worst [expr {max($worst, $difference)}] }
            incr m
        }
        set lag [dict get $result lag]
        foreach threshold $thresholds bit [dict get $result code] {
            set distance [expr {($lag - $threshold) / $step}]
            if {abs($distance) > $margin && ($distance > 0) != $bit} { incr misses }
        }
    }
    return [list $worst $worst_all $misses]
}

# INL of every code against the least-squares line, in fitted steps.
proc lines::inl_by_code {thresholds} {
    set fit [tdc::linearity $thresholds]
    set n [llength $thresholds]
    set slope [dict get $fit fit_step]
    set mean_code [expr {($n - 1) / 2.0}]
    set mean [expr {[tcl::mathop::+ {*}$thresholds] / double($n)}]
    set m 0
    return [lmap threshold $thresholds {
        set inl [expr {($threshold - $mean - $slope * ($m - $mean_code)) / $slope}]
        incr m
        set inl
    }]
}

# TAPS OF THE WHOLE TDC
# Both lines' rising taps from the first part of one whole-TDC conversion
# with DIV at the nominal lag of code 42, up to the last tap's rise. It costs what the
# two line decks cost together, because the arbiters and fill on the taps
# are most of either, and it carries what they miss: both lines switching on
# the shared bias lines, and every arbiter in its real state. Line decks
# gave taps up to 0.7 ps early at the far end of line X at ff.
proc lines::taps {preamble trim vctrl seed name {lag {}}} {
    variable window
    if {$lag eq ""} { set lag $tdc::div_lag }
    set length [dict get $window x]
    for {set attempt 0} {$attempt < 2} {incr attempt} {
        set stop [expr {$tdc::ref_delay + $length}]
        set deck [conversions_deck $preamble $trim $vctrl [list $lag] $seed $stop]
        set vectors {v(ref) v(div)}
        for {set i 0} {$i <= 16} {incr i} { lappend vectors v(xtdc.x$i) }
        for {set j 0} {$j <= 9} {incr j} { lappend vectors v(xtdc.y$j) }
        set lines [lmap line [split $deck \n] {
            if {[string match "wrdata *" $line]} { set line "wrdata taps.txt [join $vectors]" } else { set line }
        }]
        set folder [tdc::run_deck [expr {$attempt ? "${name}_long" : $name}] [join $lines \n]]
        if {![catch {read_taps [file join $folder taps.txt]} result]} { return $result }
        set length [expr {2 * $length}]
    }
    error "$name: $result"
}

# Rising tap times of both lines after their own clock's edge, and each
# tap's edge about its mid crossing, as dicts like lines::read gives.
proc lines::read_taps {path} {
    set table [spicerun::read_table $path]
    if {[llength $table] != 30} { error "$path has [expr {[llength $table] - 1}] vectors, not 29" }
    set times [lindex $table 0]
    set mid [expr {[spicerun::setting vdd] / 2.0}]
    set ref_rise [lindex [tdc::rising_edges $times [lindex $table 1] $mid] 0]
    if {$ref_rise eq ""} { error "no REF edge in $path" }
    set div_rise [tdc::crossing $times [lindex $table 2] $mid rise $ref_rise]
    set result {}
    foreach side {x y} first {3 20} last {19 29} clock [list $ref_rise $div_rise] {
        set taps {}
        set edges {}
        foreach wave [lrange $table $first $last] {
            set up [tdc::crossing $times $wave $mid rise $clock]
            lappend taps [expr {$up - $clock}]
            lappend edges [edge $times $wave $up]
        }
        lappend result [dict create taps $taps edges $edges]
    }
    return $result
}
