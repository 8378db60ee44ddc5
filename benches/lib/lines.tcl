if {![namespace exists ::tdc]} { source [file join [file dirname [file normalize [info script]]] tdc.tcl] }
source [file join [file dirname [file normalize [info script]]] mismatch.tcl]

namespace eval lines {
    variable window [dict create x 0.65e-9 y 0.5e-9]  ;# line deck length after REF
    variable solver ""                  ;# words added to the .option line of these decks
    variable arbiter_resolution 0.15e-12
    variable arbiter_settle 80e-12      ;# decision read this long after X, about twice the slowest one
    variable arbiter_start 80e-12       ;# X input's mid crossing
    variable dll_fall 20e-12            ;# both lines start to fall on the falling-edge deck
    variable dll_length 0.4e-9          ;# falling-edge deck after that, 0.3 ns cut the pump's pulses at ss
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

# The deck with the solver words on an .option line of their own after its
# first one, which stays as tdc::options wrote it, so that tdc::solve still
# finds its gminsteps=0 there and can run the deck again with gmin stepping.
proc lines::solve {deck} {
    variable solver
    if {$solver eq ""} { return $deck }
    if {![regsub {\n(\.option [^\n]*)\n} $deck "\n\\1\n.option $solver\n" deck]} { error "the deck has no .option line" }
    return $deck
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
# generator, the bias block, the trim lines' drivers, the DLL's follower,
# the tap fill, the detector on its tap (other input low) and the arbiters
# as tap_loads gives them. The control is forced to vctrl. The taps' rising
# times follow REF (line X) or DIV (line Y) as a conversion reads them.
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
    return [solve $text]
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

proc lines::run_line {preamble side trim vctrl seed name} {
    set folder [tdc::run_deck $name [with_seed $preamble [deck $preamble $side $trim $vctrl] $seed]]
    return [read [file join $folder line_$side.txt] $side]
}

# TRIM
# The code whose tau1 lies nearest 9 steps, as the calibration picks it. The
# bank makes tau1 fall with the code, monotonic and nearly linear, so each
# next code is a Newton step on the slope of the known codes nearest the
# target (or the given slope while only one is known). The search ends at
# two neighbours that bracket the target, at an end code that cannot reach
# it, or at a code within half a slope of it.

# One step of the search over known, a dict of code and tau1: {done code}
# or {next code}.
proc lines::trim_step {known target slope} {
    if {![string is double -strict $slope] || $slope >= 0} { error "tau1 must fall with the trim code, slope $slope" }
    set codes [lsort -integer [dict keys $known]]
    foreach code $codes {
        set tau [dict get $known $code]
        if {$code == 0 && $tau < $target} { return {done 0} }
        if {$code == 31 && $tau > $target} { return {done 31} }
        set next [expr {$code + 1}]
        if {[dict exists $known $next] && $tau >= $target && [dict get $known $next] <= $target} {
            return [list done [expr {$tau - $target <= $target - [dict get $known $next] ? $code : $next}]]
        }
    }
    set ranked [lsort -real -index 1 [lmap code $codes { list $code [expr {abs([dict get $known $code] - $target)}] }]]
    set near [lindex $ranked 0 0]
    set tau [dict get $known $near]
    if {[llength $ranked] >= 2} {
        set other [lindex $ranked 1 0]
        set secant [expr {([dict get $known $other] - $tau) / double($other - $near)}]
        if {$secant < 0} { set slope $secant }
    }
    if {abs($tau - $target) <= 0.5 * abs($slope)} { return [list done $near] }
    set direction [expr {$tau > $target ? 1 : -1}]
    set next [expr {max(0, min(31, $near + round(($target - $tau) / $slope)))}]
    if {$next == $near} { set next [expr {$near + $direction}] }
    while {[dict exists $known $next]} { incr next $direction }
    if {$next < 0 || $next > 31} { error "no trim code left to try toward $target from $near" }
    return [list next $next]
}

# Runs the search with command (called with a code, returning tau1) from
# start. Returns the code, tau1 by code and the slope at the code.
proc lines::trim_search {command start slope {limit 6}} {
    set target [expr {9 * $tdc::step_target}]
    set known [dict create]
    set code $start
    while 1 {
        if {[dict size $known] >= $limit} { error "trim search: no code after $limit runs: $known" }
        dict set known $code [{*}$command $code]
        lassign [trim_step $known $target $slope] state code
        if {$state eq "done"} break
    }
    foreach other [list [expr {$code + 1}] [expr {$code - 1}]] {
        if {[dict exists $known $other]} {
            set slope [expr {([dict get $known $other] - [dict get $known $code]) / double($other - $code)}]
            break
        }
    }
    return [list $code $known $slope]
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
    # No solver words: with KLU one seed's arbiter deck at ff found no
    # operating point by gmin or source stepping, and Sparse solved it.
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
# low and high (lists of 84), every arbiter in the same runs. An arbiter
# that decided one way at every trial may lie beyond its bracket, which then
# moves out by its width on that side and is bisected again, at most twice,
# while the others are held. Returns the offsets, Inf or -Inf for an
# arbiter that still decided one way.
proc lines::arbiter_offsets {preamble xedges yedges seed low high {tag arbiters}} {
    variable arbiter_resolution
    variable arbiter_settle
    variable arbiter_start
    set places [places $preamble]
    set run 0
    set open {}
    for {set k 0} {$k < 84} {incr k} { lappend open $k }
    for {set round 0} {$round < 3 && [llength $open]} {incr round} {
        set fired_seen [lrepeat 84 0]
        set held_seen [lrepeat 84 0]
        set width [lmap a $low b $high { expr {$b - $a} }]
        while 1 {
            set active {}
            foreach k $open {
                if {[lindex $high $k] - [lindex $low $k] > 1.001 * $arbiter_resolution} { lappend active $k }
            }
            if {![llength $active]} break
            set skews [centres $low $high]
            set stop [expr {$arbiter_start + max(0.0, [tcl::mathfunc::max {*}$skews]) + $arbiter_settle}]
            set deck [arbiter_deck $preamble $xedges $yedges $skews $stop]
            if {$seed != 0} { set deck [mismatch::apply $deck [files $preamble] $seed $places] }
            set fired [read_decisions [file join [tdc::run_deck ${tag}_[incr run] $deck] arbiters.txt]]
            foreach k $active {
                if {[lindex $fired $k]} {
                    lset high $k [lindex $skews $k]
                    lset fired_seen $k 1
                } else {
                    lset low $k [lindex $skews $k]
                    lset held_seen $k 1
                }
            }
        }

        # Brackets that never saw both decisions move out on their side
        set outside {}
        foreach k $open {
            if {![lindex $held_seen $k]} {
                lset low $k [expr {[lindex $low $k] - [lindex $width $k]}]
            } elseif {![lindex $fired_seen $k]} {
                lset high $k [expr {[lindex $high $k] + [lindex $width $k]}]
            } else {
                continue
            }
            lappend outside $k
        }
        set open $outside
    }
    set offsets [centres $low $high]
    foreach k $open { lset offsets $k [expr {[lindex $held_seen $k] ? "Inf" : "-Inf"}] }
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
    set fired [decisions [lrange $table 1 end]]
    if {[llength $fired] != 84} { error "$path holds [llength $fired] arbiters, not 84" }
    return $fired
}

# Each output's last value as a decision, high for fired.
proc lines::decisions {waves} {
    set vdd [spicerun::setting vdd]
    set mid [expr {$vdd / 2.0}]
    return [lmap wave $waves {
        set last [lindex $wave end]
        if {abs($last - $mid) < 0.25 * $vdd} { error "an arbiter is still undecided at the end of the run" }
        expr {$last > $mid}
    }]
}

# COMPOSITION
# Thresholds of the 84 arbiters from both lines' tap times and each
# arbiter's own offset.
proc lines::thresholds {xtaps ytaps offsets} {
    return [tdc::thresholds $xtaps $ytaps $offsets]
}

# DLL LOCK POINT
# Forced search on the DLL's own deck with one seed's offsets: the secant
# on line Y's speed error that zeroes the pump's net charge over a period,
# from two points, or from one and a Newton step on a known slope, within
# tolerance of vctrl. The deck is the whole cycle of tdc::dll_loop_deck or
# the falling edges alone (lines::dll_deck). Returns a dict with vctrl, the
# evaluations {vctrl charge delay error}, the sensitivity of 9 tau2 on
# falling edges to vctrl between the first two, the speed error's slope
# and the falling-edge error X8 less Y9 at zero charge between the last two.
proc lines::dll_lock {preamble trim seed first {second {}} {slope {}} {tag dll} {kind cycle} {tolerance {}}} {
    variable searches
    if {$kind ni {cycle falling}} { error "DLL deck must be cycle or falling, not $kind" }
    if {$tolerance eq ""} { set tolerance $tdc::lock_tolerance }
    if {[dict exists $searches $tag]} { error "a DLL search $tag is running" }
    dict set searches $tag [dict create preamble $preamble trim $trim seed $seed kind $kind count 0 charges {} delays {} speeds {}]
    try {
        if {$second eq ""} {
            if {![string is double -strict $slope] || $slope == 0} { error "a search from one point needs the slope of the speed error" }
            set step [tdc::newton_step [dll_error $tag $first] $slope $tolerance 0.15]
            set second [expr {min(max($first + $step, 0.0), [spicerun::setting vdd])}]
        }
        lassign [tdc::find_zero [list lines::dll_error $tag] $first $second $tolerance 16 0.0 [spicerun::setting vdd]] vctrl
        set search [dict get $searches $tag]
    } finally {
        dict unset searches $tag
    }
    lassign [lindex [dict get $search delays] 0] v0 d0
    lassign [lindex [dict get $search delays] 1] v1 d1
    lassign [lindex [dict get $search speeds] end-1] v2 f2
    lassign [lindex [dict get $search speeds] end] v3 f3
    lassign [lindex [dict get $search charges] end-1] - q0 - e0
    lassign [lindex [dict get $search charges] end] - q1 - e1
    return [dict create vctrl $vctrl evaluations [dict get $search charges] \
        sensitivity [expr {($d1 - $d0) / ($v1 - $v0)}] slope [expr {($f3 - $f2) / ($v3 - $v2)}] \
        error [expr {$q1 == $q0 ? $e1 : $e1 - $q1 * ($e1 - $e0) / ($q1 - $q0)}]]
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
    dict with searches $tag {}
    if {$kind eq "cycle"} {
        set deck [tdc::dll_loop_deck $preamble $trim fast 1 0.2e-9 $vctrl]
        set folder [tdc::run_deck ${tag}_$count [with_seed $preamble [solve $deck] $seed]]
        set result [tdc::read_dll_forced [file join $folder dll_loop.txt]]
    } else {
        set folder [tdc::run_deck ${tag}_$count [with_seed $preamble [dll_deck $preamble $trim $vctrl] $seed]]
        set result [read_dll [file join $folder dll.txt]]
    }
    lassign $result charge delay error
    set speed [tdc::speed_error $delay $charge $tdc::pump_current]
    dict set searches $tag charges [linsert [dict get $searches $tag charges] end [list $vctrl $charge $delay $error]]
    dict set searches $tag delays [linsert [dict get $searches $tag delays] end [list $vctrl $delay]]
    dict set searches $tag speeds [linsert [dict get $searches $tag speeds] end [list $vctrl $speed]]
    return $speed
}

# The DLL's own circuit with the control forced, for the falling edges of
# one comparison only: both lines start high at the operating point and
# fall together, as the input latches' reset lets them. The rest of a cycle
# holds no pump charge beyond the leakage, which the operating point gives,
# so the deck costs a quarter of tdc::dll_loop_deck's. At tt both gave the
# same charge to 0.3 % and falling-edge error to 0.02 ps.
proc lines::dll_deck {preamble trim vctrl} {
    variable dll_fall
    variable dll_length
    set text "dll falling edges\n$preamble[tdc::options]"
    append text "Vdd vdd 0 {vdd}\n"
    foreach line {x y} {
        append text "Vstart_$line start_${line}_source 0 pwl(0 {vdd} $dll_fall {vdd} [expr {$dll_fall + $tdc::edge}] 0)\n"
        append text "Rstart_$line start_${line}_source start_$line $tdc::source_resistance\n"
    }
    append text [tdc::trim_sources $trim]
    append text "Vdll_en dll_en_source 0 {vdd}\nRdll_en dll_en_source dll_en $tdc::source_resistance\n"
    append text [tdc::dll_loop_circuit]
    append text "Vforce vctrl 0 $vctrl\n"
    append text ".ic v(xdetector.up)=0 v(xdetector.down)=0\n"
    append text ".tran 1p [expr {$dll_fall + $dll_length}] 0 $tdc::loop_step\n"
    append text ".control\nrun\nwrdata dll.txt v(x0) v(y0) v(x8) v(y9) i(Vforce)\n.endc\n.end\n"
    return [solve $text]
}

# {charge delay error} of a falling-edge deck, as tdc::read_dll_forced gives
# them for a whole cycle: the net charge into vctrl over a reference period,
# the run's own and the operating point's leakage for the rest of it, 9 tau2
# on falling edges and the falling-edge error X8 less Y9.
proc lines::read_dll {path} {
    lassign [spicerun::read_table $path] times x0 y0 x8 y9 current
    set mid [expr {[spicerun::setting vdd] / 2.0}]
    lassign [lmap wave [list $y0 $y9 $x8] { tdc::crossing $times $wave $mid fall }] fall_y0 fall_y9 fall_x8
    set stop [lindex $times end]
    set charge [expr {[tdc::integral $times $current 0 $stop] + [lindex $current 0] * ($tdc::ref_period - $stop)}]
    return [list $charge [expr {$fall_y9 - $fall_y0}] [expr {$fall_x8 - $fall_y9}]]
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
    return [with_seed $preamble [solve [join $lines \n]] $seed]
}

# Largest difference of the composed thresholds from those of each
# conversion's own tap times (with the composed offsets), in steps, over
# the thresholds within near codes of the conversion's own code, and over
# all 84, and the decisions that disagree with the own thresholds. Which
# arbiters have fired loads the taps, so only a conversion's own taps place
# its lag at each arbiter's inputs: the arbiter fires where Y reaches it
# later than X by more than its offset, that is where the lag exceeds
# x_i - y_j + offset.
proc lines::compare {thresholds offsets step results {near 4}} {
    set worst 0.0
    set worst_all 0.0
    set misses 0
    foreach result $results {
        set own [tdc::thresholds [dict get $result rise_x] [dict get $result rise_y] $offsets]
        set code [tcl::mathop::+ {*}[dict get $result code]]
        set lag [dict get $result lag]
        set m 0
        foreach a $thresholds b $own bit [dict get $result code] {
            if {$a == Inf || $a == -Inf} {
                if {$bit != ($a == -Inf)} { incr misses }
                incr m
                continue
            }
            set difference [expr {abs($a - $b) / $step}]
            set worst_all [expr {max($worst_all, $difference)}]
            if {abs($m - $code) <= $near} { set worst [expr {max($worst, $difference)}] }
            if {($lag > $b) != $bit} { incr misses }
            incr m
        }
    }
    return [list $worst $worst_all $misses]
}

# Distance of a conversion's lag from the threshold of its own taps of the
# arbiter it was placed about, in steps, positive where the lag is later.
proc lines::placement {offsets step result} {
    set own [tdc::thresholds [dict get $result rise_x] [dict get $result rise_y] $offsets]
    return [expr {([dict get $result lag] - [lindex $own [dict get $result arbiter]]) / $step}]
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
# with DIV at lag (code 42's nominal lag unless given), up to length after
# REF. It carries what the line decks miss, both lines switching together
# and every arbiter in its real state, which moved taps by up to 0.7 ps.
# Returns {x y lag} as read_taps gives them.
proc lines::taps {preamble trim vctrl seed name {lag {}} {length {}}} {
    set result [conversion $preamble $trim $vctrl $seed $name $lag $length 0]
    return [list [dict get $result x] [dict get $result y] [dict get $result lag]]
}

# The same run with every arbiter's output, read at its end. Returns a dict:
# x and y as read_taps gives them, lag, and with decisions the arbiters'
# decisions as code, with the tap times as rise_x and rise_y.
proc lines::conversion {preamble trim vctrl seed name {lag {}} {length {}} {decisions 1}} {
    variable window
    if {$lag eq ""} { set lag $tdc::div_lag }
    if {$length eq ""} { set length [dict get $window x] }
    set deck [conversions_deck $preamble $trim $vctrl [list $lag] $seed [expr {$tdc::ref_delay + $length}]]
    set vectors {v(ref) v(div)}
    for {set i 0} {$i <= 16} {incr i} { lappend vectors v(xtdc.x$i) }
    for {set j 0} {$j <= 9} {incr j} { lappend vectors v(xtdc.y$j) }
    if {$decisions} { lappend vectors {*}[lmap q [tdc::q_list] { format v(%s) $q }] }
    set lines [lmap line [split $deck \n] {
        if {[string match "wrdata *" $line]} { set line "wrdata taps.txt [join $vectors]" } else { set line }
    }]
    set folder [tdc::run_deck $name [join $lines \n]]
    lassign [read_taps [file join $folder taps.txt]] x y measured code
    set result [dict create x $x y $y lag $measured]
    if {$decisions} { set result [dict merge $result [dict create code $code rise_x [dict get $x taps] rise_y [dict get $y taps]]] }
    return $result
}

# Rising tap times of both lines after their own clock's edge, and each
# tap's edge about its mid crossing, as dicts like lines::read gives, DIV's
# lag after REF at the TDC's inputs, and the arbiters' decisions at the end
# where the file holds their outputs, as {x y lag decisions}.
proc lines::read_taps {path} {
    set table [spicerun::read_table $path]
    if {[llength $table] ni {30 114}} { error "$path has [expr {[llength $table] - 1}] vectors, not 29 or 113" }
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
    lappend result [expr {$div_rise - $ref_rise}]
    if {[llength $table] == 114} { lappend result [decisions [lrange $table 30 end]] }
    return $result
}
