package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set env(SIGNOFF_VDD) 0.7
source [file join $root benches lib spicerun.tcl]
source [file join $root benches lib lines.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] kadra_lines_[pid]]
file mkdir $scratch

proc write {name text} {
    set path [file join $::scratch $name]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# MISMATCH DRAWS

test mismatch-sigma {draws over many paths have zero mean and a 10 mV spread} -body {
    set sum 0.0
    set squares 0.0
    for {set k 0} {$k < 4000} {incr k} {
        set value [mismatch::draw 3 xtdc.xline_x$k.n1]
        set sum [expr {$sum + $value}]
        set squares [expr {$squares + $value * $value}]
    }
    set mean [expr {$sum / 4000}]
    set sigma [expr {sqrt($squares / 4000 - $mean * $mean)}]
    list [expr {abs($mean) < 0.0005}] [expr {abs($sigma - 0.010) < 0.0005}]
} -result {1 1}

test mismatch-stable {a device's draw follows its seed and path alone, in any case} -body {
    set a [mismatch::draw 7 xtdc.xline_x3.n1]
    set b [mismatch::draw 7 XTDC.Xline_x3.N1]
    set c [mismatch::draw 8 xtdc.xline_x3.n1]
    set d [mismatch::draw 7 xtdc.xline_x3.n2]
    list [expr {$a == $b}] [expr {$a != $c}] [expr {$a != $d}]
} -result {1 1 1}

test mismatch-seed {a seed below 1 or not a whole number fails} -body {
    list [catch {mismatch::draw 0 x.n1}] [catch {mismatch::draw 1.5 x.n1}] [catch {mismatch::draw abc x.n1}]
} -result {1 1 1}

test mismatch-apply {every device of every instance gets its own offset, named as placed} -body {
    set cells [write cells.spice ".subckt inv a y vdd vss\nN1 y a vdd vdd pmos_lvt nfin=2\nN2 y a vss vss nmos_lvt nfin=2\n.ends\n.subckt pair a y vdd vss\nXone a m vdd vss inv\nXtwo m y vdd vss inv\nCw m 0 {cwire}\n.ends\n"]
    set deck "title\nVdd vdd 0 0.7\nXa in out vdd 0 pair\nXb out out2 vdd 0 pair\nNload out2 q 0 0 nmos_lvt nfin=1\n.tran 1p 1n\n.control\nrun\n.endc\n.end\n"
    set text [mismatch::apply $deck [list $cells] 5 {xa xtdc.xa}]
    set offsets [regexp -all -inline {delvtrand=(\S+)} $text]
    set first [regexp -inline {\.subckt m2_inv a y vdd vss\nN1 y a vdd vdd pmos_lvt nfin=2 delvtrand=(\S+)} $text]
    list [expr {[llength $offsets] / 2}] [regexp {Xa in out vdd 0 m1_pair} $text] [regexp {Xb out out2 vdd 0 m\d+_pair} $text] \
        [expr {[lindex $first 1] == [format %.6g [mismatch::draw 5 xtdc.xa.xone.n1]]}] \
        [expr {[string first ".subckt" $text] < [string first ".tran" $text]}]
} -result {9 1 1 1 1}

test mismatch-twice {a device that already carries an offset fails} -body {
    set cells [write cells2.spice ".subckt inv a y vdd vss\nN1 y a vdd vdd pmos_lvt nfin=2 delvtrand=0.01\n.ends\n"]
    mismatch::apply "t\nXa a b vdd 0 inv\n.tran 1p 1n\n.end\n" [list $cells] 1
} -returnCodes error -match glob -result {*already carries an offset*}

test mismatch-unknown-cell {an instance of a missing subcircuit below the top fails} -body {
    set cells [write cells3.spice ".subckt pair a y vdd vss\nXone a y vdd vss nothere\n.ends\n"]
    mismatch::apply "t\nXa a b vdd 0 pair\n.tran 1p 1n\n.end\n" [list $cells] 1
} -returnCodes error -match glob -result {*no subcircuit nothere*}

test mismatch-no-tran {a deck with no analysis line fails} -body {
    set cells [write cells4.spice ".subckt inv a y vdd vss\nN1 y a vdd vdd pmos_lvt nfin=2\n.ends\n"]
    mismatch::apply "t\nXa a b vdd 0 inv\n.end\n" [list $cells] 1
} -returnCodes error -match glob -result {*no .tran line*}

# SOLVER

test solve-words {the solver's words go on an option line of their own after the deck's first, and a deck without one fails} -body {
    set lines::solver "klu"
    set deck "title\n.include a\n.option method=trap rshunt=1e9\nR1 a 0 1k\n.end\n"
    list [lines::solve $deck] [catch {lines::solve "title\nR1 a 0 1k\n.end\n"} message] $message
} -cleanup {
    set lines::solver ""
} -result [list "title\n.include a\n.option method=trap rshunt=1e9\n.option klu\nR1 a 0 1k\n.end\n" 1 {the deck has no .option line}]

test solve-none {with no solver words the deck is left as it is} -body {
    lines::solve "title\nR1 a 0 1k\n.end\n"
} -result "title\nR1 a 0 1k\n.end\n"

# TRIM SEARCH

test trim-bracket {the nearer of two neighbours that bracket the target} -body {
    list [lines::trim_step {17 24.9 18 24.5} 24.75 -0.42] [lines::trim_step {18 24.5 17 25.2} 24.75 -0.42]
} -result {{done 17} {done 18}}

test trim-ends {an end code that cannot reach the target ends the search} -body {
    list [lines::trim_step {31 28.0} 24.75 -0.42] [lines::trim_step {0 20.0} 24.75 -0.42] [lines::trim_step {0 26.0} 24.75 -0.42]
} -result {{done 31} {done 0} {next 3}}

test trim-half-slope {a code within half a slope of the target ends the search} -body {
    list [lines::trim_step {18 24.9} 24.75 -0.42] [lines::trim_step {18 25.0} 24.75 -0.42] [lines::trim_step {18 24.5} 24.75 -0.42]
} -result {{done 18} {next 19} {next 17}}

test trim-newton {the next code is a Newton step on the given slope, or on the secant of the two nearest codes} -body {
    list [lines::trim_step {16 26.0} 24.75 -0.42] [lines::trim_step {10 28.0 20 24.0} 24.75 -0.42] \
        [lines::trim_step {16 20.0} 24.75 -0.42] [lines::trim_step {29 25.9} 24.75 -0.42]
} -result {{next 19} {next 18} {next 5} {next 31}}

test trim-slope-sign {a slope that does not fall fails} -body {
    lines::trim_step {16 25.0} 24.75 0.42
} -returnCodes error -match glob -result {*must fall with the trim code*}

proc linear_tau {offset slope code} {
    lappend ::trim_runs $code
    return [expr {$offset + $slope * $code}]
}

test trim-search {the search from the middle, with the runs it took and the slope at the code} -setup {
    set ::trim_runs {}
} -body {
    lassign [lines::trim_search {linear_tau 32.0e-12 -0.42e-12} 16 -0.42e-12] code known slope
    list $code $::trim_runs [format %.3e $slope]
} -result {17 {16 17} -4.200e-13}

test trim-search-end {a line too slow for every code ends at code 31} -setup {
    set ::trim_runs {}
} -body {
    lassign [lines::trim_search {linear_tau 40.0e-12 -0.1e-12} 16 -0.42e-12] code
    list $code $::trim_runs
} -result {31 {16 31}}

test trim-search-limit {a search that finds no code within its runs fails} -body {
    lines::trim_search {linear_tau 25.05e-12 0.0} 16 -0.42e-12 3
} -returnCodes error -match glob -result {trim search: no code after 3 runs*}

# ARBITERS AND COMPOSITION

test compare-worst {the largest threshold difference near the code and over all, and decision misses beyond the margin} -body {
    set offsets [lrepeat 84 0.0]
    set x {}; set y {}
    for {set i 0} {$i <= 16} {incr i} { lappend x [expr {$i * 9.0}] }
    for {set j 0} {$j <= 9} {incr j} { lappend y [expr {$j * 8.0}] }
    set thresholds [tdc::thresholds $x $y $offsets]
    set moved $x
    lset moved 10 [expr {[lindex $x 10] + 0.5}]
    set code {}
    foreach t $thresholds { lappend code [expr {40.5 > $t}] }
    lset code 60 1
    set conversion [dict create rise_x $moved rise_y $y lag 40.5 code $code]
    set near [lines::compare $thresholds $offsets 1.0 [list $conversion]]
    set moved $x
    lset moved 16 [expr {[lindex $x 16] + 0.5}]
    dict set conversion rise_x $moved
    list $near [lines::compare $thresholds $offsets 1.0 [list $conversion]]
} -result {{0.5 0.5 1} {0.0 0.5 1}}

test compare-order {the worst is found whichever conversion holds it} -body {
    set offsets [lrepeat 84 0.0]
    set x {}; set y {}
    for {set i 0} {$i <= 16} {incr i} { lappend x [expr {$i * 9.0}] }
    for {set j 0} {$j <= 9} {incr j} { lappend y [expr {$j * 8.0}] }
    set thresholds [tdc::thresholds $x $y $offsets]
    set code {}
    foreach t $thresholds { lappend code [expr {40.5 > $t}] }
    set small $y; lset small 2 [expr {[lindex $y 2] - 0.2}]
    set large $y; lset large 5 [expr {[lindex $y 5] + 0.7}]
    set a [dict create rise_x $x rise_y $small lag 40.5 code $code]
    set b [dict create rise_x $x rise_y $large lag 40.5 code $code]
    list [format %.3f [lindex [lines::compare $thresholds $offsets 1.0 [list $a $b]] 1]] [format %.3f [lindex [lines::compare $thresholds $offsets 1.0 [list $b $a]] 1]]
} -result {0.700 0.700}

proc vernier {} {
    set x {}; set y {}
    for {set i 0} {$i <= 16} {incr i} { lappend x [expr {$i * 9.0}] }
    for {set j 0} {$j <= 9} {incr j} { lappend y [expr {$j * 8.0}] }
    return [list $x $y]
}

test compare-own-taps {a decision is read against the threshold of the conversion's own taps, the lag at the arbiter's inputs} -body {
    lassign [vernier] x y
    set offsets [lrepeat 84 0.0]
    set thresholds [tdc::thresholds $x $y $offsets]
    # Y5 late by one step puts arbiter 41 (X9 against Y5) at 40.0, below the lag
    set late $y
    lset late 5 [expr {[lindex $y 5] + 1.0}]
    set code {}
    foreach t $thresholds { lappend code [expr {40.5 > $t}] }
    set held [dict create rise_x $x rise_y $late lag 40.5 code $code]
    lset code 41 1
    set fired [dict create rise_x $x rise_y $late lag 40.5 code $code]
    list [lindex [lines::compare $thresholds $offsets 1.0 [list $held]] 2] [lindex [lines::compare $thresholds $offsets 1.0 [list $fired]] 2]
} -result {1 0}

test placement {a conversion's lag from the own threshold of the arbiter it was placed about, in steps} -body {
    lassign [vernier] x y
    set offsets [lrepeat 84 0.0]
    set late $y
    lset late 5 [expr {[lindex $y 5] + 1.0}]
    set a [dict create rise_x $x rise_y $y lag 40.3 code {} arbiter 40]
    set b [dict create rise_x $x rise_y $late lag 40.3 code {} arbiter 41]
    list [format %.3f [lines::placement $offsets 2.0 $a]] [format %.3f [lines::placement $offsets 2.0 $b]]
} -result {0.150 0.150}

# Falling edges of a DLL deck: Y0 at 100 ps, Y9 at 300 ps, X8 at 310 ps; a
# leakage of -2 nA with a pulse of 1 uA for 20 ps after the edges.
test read-dll {charge over a period with the operating point's leakage, 9 tau2 and X8 less Y9} -body {
    set rows {}
    foreach t {0 50 90 110 290 300 305 315 320 340 360 500} {
        set fall [lmap at {100 100 310 300} { expr {$t < $at - 10 ? 0.7 : ($t > $at + 10 ? 0.0 : 0.7 * ($at + 10 - $t) / 20.0)} }]
        set current [expr {$t >= 320 && $t <= 340 ? 1e-6 : -2e-9}]
        set row {}
        foreach value [list {*}$fall $current] { lappend row [expr {$t * 1e-12}] $value }
        lappend rows [join $row " "]
    }
    set path [write dll.txt [join $rows \n]]
    lassign [lines::read_dll $path] charge delay error
    # The pulse rises over 5 ps, holds 20 ps and falls over 20 ps above the leakage
    set expected [expr {(1e-6 + 2e-9) * 32.5e-12 - 2e-9 * $tdc::ref_period}]
    list [expr {abs($charge - $expected) < 1e-21}] [format %.3f [expr {$delay * 1e12}]] [format %.3f [expr {$error * 1e12}]]
} -result {1 200.000 10.000}

proc rising {at} { list 0 0 [expr {$at - 10}] 0 [expr {$at + 10}] 0.7 400 0.7 }

test read-taps-decisions {taps after their own clocks, the lag at the inputs and the decisions at the end} -body {
    set waves [list [rising 20] [rising 60]]
    for {set i 0} {$i <= 16} {incr i} { lappend waves [rising [expr {70 + 10 * $i}]] }
    for {set j 0} {$j <= 9} {incr j} { lappend waves [rising [expr {100 + 8 * $j}]] }
    for {set m 0} {$m < 84} {incr m} { lappend waves [list 0 0 400 [expr {$m < 30 ? 0.7 : 0.0}]] }
    set rows {}
    for {set t 0} {$t <= 400} {incr t 2} {
        set row {}
        foreach wave $waves {
            foreach {ta va} [lrange $wave 0 end-2] {tb vb} [lrange $wave 2 end] {
                if {$t >= $ta && $t <= $tb} { set value [expr {$va + ($vb - $va) * ($t - $ta) / double($tb - $ta)}]; break }
            }
            lappend row [expr {$t * 1e-12}] $value
        }
        lappend rows [join $row " "]
    }
    lassign [lines::read_taps [write taps.txt [join $rows \n]]] x y lag code
    list [format %.1f [expr {[lindex [dict get $x taps] 2] * 1e12}]] [format %.1f [expr {[lindex [dict get $y taps] 1] * 1e12}]] \
        [format %.1f [expr {$lag * 1e12}]] [tcl::mathop::+ {*}$code] [lindex $code 29] [lindex $code 30]
} -result {70.0 48.0 40.0 30 1 0}

test inl-by-code {INL of a straight line with one code moved by half a step} -body {
    set thresholds {}
    for {set m 0} {$m < 84} {incr m} { lappend thresholds [expr {2.0 * $m + 5.0}] }
    set straight [lines::inl_by_code $thresholds]
    lset thresholds 40 [expr {[lindex $thresholds 40] + 1.0}]
    set moved [lines::inl_by_code $thresholds]
    list [expr {[tcl::mathfunc::max {*}[lmap v $straight { expr {abs($v)} }]] < 1e-9}] \
        [expr {abs([lindex $moved 40] - 0.5) < 0.01}] [expr {abs([lindex $moved 0]) < 0.02}]
} -result {1 1 1}

test decisions-read {the end value of each arbiter's output, and an undecided one fails} -body {
    set rows {}
    foreach t {0 1e-10} {
        set row {}
        for {set m 0} {$m < 84} {incr m} { lappend row $t [expr {$t > 0 && $m % 2 ? 0.7 : 0.0}] }
        lappend rows [join $row " "]
    }
    set path [write decisions.txt [join $rows \n]]
    set fired [lines::read_decisions $path]
    lset rows 1 [lreplace [lindex $rows 1] 1 1 0.35]
    set bad [write undecided.txt [join $rows \n]]
    list [lrange $fired 0 3] [tcl::mathop::+ {*}$fired] [catch {lines::read_decisions $bad} message] [string match *undecided* $message]
} -result {{0 1 0 1} 42 1 1}

test pwl-points {an edge placed at a time, and one that would start before 0 fails} -body {
    list [lines::pwl {-2e-12 0.0 0.0 0.35 2e-12 0.7} 40e-12] [catch {lines::pwl {-50e-12 0 0 0.35} 40e-12}]
} -result {0,0,3.8e-11,0,4e-11,0.35,4.2e-11,0.7 1}

test transitions-sorted {the code's transitions are the finite thresholds in rising order} -body {
    lines::transitions {3e-12 1e-12 Inf 2e-12 -Inf}
} -result {1e-12 2e-12 3e-12}

test transitions-garbled {a threshold that is not a number fails} -body {
    lines::transitions {1e-12 x}
} -returnCodes error -match glob -result {*not a number*}

test compare-stuck {a stuck arbiter's infinite threshold is left out of the difference} -body {
    set offsets [lrepeat 84 0.0]
    set x {}; set y {}
    for {set i 0} {$i <= 16} {incr i} { lappend x [expr {$i * 9.0}] }
    for {set j 0} {$j <= 9} {incr j} { lappend y [expr {$j * 8.0}] }
    set thresholds [tdc::thresholds $x $y $offsets]
    lset thresholds 42 Inf
    set code {}
    foreach t $thresholds { lappend code [expr {40.5 > $t}] }
    lines::compare $thresholds $offsets 1.0 [list [dict create rise_x $x rise_y $y lag 40.5 code $code]]
} -result {0.0 0.0 0}

file delete -force $scratch
cleanupTests
