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

# TRIM SEARCH

test trim-nearest {the nearer of two bracketing neighbours, and none while both lie on one side} -body {
    set target 24.75
    list [lines::nearest_trim {15 25.3 16 24.9} $target] [lines::nearest_trim {15 25.3 16 24.4} $target] \
        [lines::nearest_trim {16 24.4 15 24.9} $target] [lines::nearest_trim {3 26.0 9 24.0} $target]
} -result {{} 16 15 {}}

test trim-ends {an end code that cannot reach the target is the answer} -body {
    list [lines::nearest_trim {31 28.0} 24.75] [lines::nearest_trim {0 20.0} 24.75] [lines::nearest_trim {0 26.0} 24.75]
} -result {31 0 {}}

test trim-next {the secant in 1/tau from the two nearest codes, and a step past a known code} -body {
    # tau = 1000 / (40 + code): code 0 gives 25, code 10 gives 20
    set known [dict create 0 25.0 10 20.0]
    set target [expr {1000.0 / 40.5}]
    list [lines::next_trim $known $target -0.5] [lines::next_trim [dict create 16 30.0] 24.75 -0.5] \
        [lines::next_trim [dict create 16 20.0] 24.75 -0.5]
} -result {1 27 7}

test trim-next-known {past known codes toward the target, and none left at the end} -body {
    list [lines::next_trim [dict create 14 27.0 15 25.2 16 26.5] 24.75 -0.5] \
        [lines::next_trim [dict create 29 25.6 30 25.2 31 26.5] 24.75 -0.5]
} -result {17 {}}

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

test speed-error-rail {a charge beyond any delay keeps the search going toward the rail} -body {
    list [expr {[lines::speed_error 200e-12 -1e-15 8e-6] > 0}] [expr {[lines::speed_error 200e-12 2e-15 8e-6] < 0}] \
        [catch {lines::speed_error 0 1e-15 8e-6}]
} -result {1 1 1}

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
