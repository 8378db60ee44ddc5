package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts dco_noise_check.tcl]
set cases [file join $root tests cases]
set limits [spicerun::read_file [file join $cases noise_check_limits.toml]]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# CORNER AND CELLS

test check-corner-tt {the tt table's fields} -body {
    set entry [noisecheck::corner_entry $limits tt]
    list [dict get $entry process] [dict get $entry vdd] [dict get $entry temp] [dict get $entry params]
} -result {tt 0.70 25 {rscale 1.0 cscale 1.0 cwire 0.15e-15}}

test check-corner-ss {the ss table, with a comment on its line, is not the tt one} -body {
    set entry [noisecheck::corner_entry $limits ss]
    list [dict get $entry vdd] [dict get $entry temp] [dict get [dict get $entry params] rscale]
} -result {0.665 125 1.2}

test check-corner-missing {a corner that the file lacks fails} -body {
    noisecheck::corner_entry $limits nokit
} -returnCodes error -result {no corner nokit in the limits file}

test check-corner-no-vdd {a corner without a supply fails} -body {
    noisecheck::corner_entry $limits novdd
} -returnCodes error -result {corner novdd has no vdd}

test check-corner-garbled {a params table that is not inline fails} -body {
    noisecheck::corner_entry "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 0.7\ntemp = 25\nparams = rscale\n" tt
} -returnCodes error -match glob -result {corner params are not an inline table*}

test check-header {models of the process, seed, temperature, supply and params in order} -body {
    noisecheck::header_text ss [noisecheck::corner_entry $limits ss] /pdk
} -result "* ss\n.include /pdk/asap7/models/ngspice/7nm_SS.pm\n.option seed=1 \n.temp 125\n.param vdd=0.665\n.param rscale=1.2\n.param cscale=1.2\n.param cwire=0.15e-15\n"

test check-cells {cells of the library table} -body {
    noisecheck::library_cells "\[library\]\ncells = \[\"dco\", \"tdc_buf\"\]\nnetlist = \"x\"\n"
} -result {dco tdc_buf}

test check-cells-missing {a configuration without a cell list fails} -body {
    noisecheck::library_cells "\[library\]\nnetlist = \"x\"\n"
} -returnCodes error -result {the configuration lists no library cells}

# DEVICES

test check-net-map {ports through the instance, inner nets prefixed, ground as 0} -body {
    set map [noisecheck::net_map {en out vdd vss} {enable clk vdd 0} xdco {mid en vss out}]
    list [dict get $map mid] [dict get $map en] [dict get $map vss] [dict get $map out]
} -result {xdco.mid enable 0 clk}

test check-net-map-count {an instance with the wrong number of connections fails} -body {
    noisecheck::net_map {a b} {x} xdco {a}
} -returnCodes error -match glob -result {instance xdco has 1 connections*}

# RING PHASE

test check-theta {each node high in turn gives 0, 120 and -120 degrees} -body {
    lmap nodes {{1 0 0} {0 1 0} {0 0 1}} {
        format %.3f [expr {[noisecheck::theta {*}$nodes] * 180 / acos(-1)}]
    }
} -result {0.000 120.000 -120.000}

# The ngspice expression uses the same ternary and atan() as Tcl's expr.
test check-theta-expression {the deck's expression gives the same angle in every quadrant} -body {
    set expression [noisecheck::theta_expression r1 r2 r3]
    set worst 0.0
    foreach nodes {{0.7 0.1 0.2} {0.1 0.6 0.0} {0.0 0.5 0.6} {0.2 0.0 0.6} {0.5 0.6 0.0} {0.3 0.1 0.65}} {
        lassign $nodes r1 r2 r3
        set value [expr [string map [list v(r1) $r1 v(r2) $r2 v(r3) $r3] $expression]]
        set worst [expr {max($worst, abs($value - [noisecheck::theta $r1 $r2 $r3]))}]
    }
    expr {$worst < 1e-9}
} -result 1

test check-theta-equal {equal nodes have no phase} -body {
    noisecheck::theta 0.3 0.3 0.3
} -returnCodes error -match glob -result {ring nodes are equal*}

test check-unwrap {a falling angle unwraps through the wrap} -body {
    lmap value [noisecheck::unwrap {-2.8 -3.1 3.0 2.7}] { format %.4f $value }
} -result {-2.8000 -3.1000 -3.2832 -3.5832}

test check-unwrap-back {an angle that turns back fails} -body {
    noisecheck::unwrap {0.1 0.2 0.3 0.25}
} -returnCodes error -match glob -result {the ring's phase angle turns back*}

test check-angle-table {sorted, close angles merged, equal ends interpolated across the wrap} -body {
    set table [noisecheck::angle_table {3.0 1.0 1.0006 -3.0} {4.0 1.0 3.0 2.0} 1e-3]
    lmap pair $table { list [format %.4f [lindex $pair 0]] [format %.4f [lindex $pair 1]] }
} -result {{-3.1416 3.0000} {-3.0000 2.0000} {1.0003 2.0000} {3.0000 4.0000} {3.1416 3.0000}}

test check-angle-table-short {fewer than three pairs fail} -body {
    noisecheck::angle_table {1 2} {1 2} 1e-3
} -returnCodes error -result {angle table needs three or more pairs}

# EDGES AND JITTER

test check-period-figures {alternating periods of 100 and 102 ps} -body {
    set edges {0}
    foreach period {100 102 100 102 100 102 100} { lappend edges [expr {[lindex $edges end] + $period * 1e-12}] }
    lassign [noisecheck::period_figures $edges] mean sigma c2c
    list [format %.3f [expr {$mean * 1e12}]] [format %.4f [expr {$sigma * 1e12}]] [format %.4f [expr {$c2c * 1e12}]]
} -result {100.857 1.0690 1.5492}

test check-accumulated {alternating periods cancel over two and add over one} -body {
    set edges {0}
    for {set i 0} {$i < 40} {incr i} { lappend edges [expr {[lindex $edges end] + ($i % 2 ? 101e-12 : 99e-12)}] }
    list [format %.4f [expr {[noisecheck::accumulated $edges 1] * 1e12}]] [format %.4f [expr {[noisecheck::accumulated $edges 2] * 1e12}]]
} -result {1.0127 0.0000}

test check-accumulated-short {too few edges for the length fail} -body {
    noisecheck::accumulated {0 1 2 3} 2
} -returnCodes error -result {too few edges for 2 periods}

test check-above-floor {quadrature difference, and a spread below the floor fails} -body {
    list [noisecheck::above_floor 5.0 3.0] [catch { noisecheck::above_floor 3.0 5.0 }]
} -result {4.0 1}

test check-implied {-103.01 dBc/Hz at 10 MHz from 6.4 GHz is 138.1 fs} -body {
    set sigma [noisecheck::implied_jitter -103.01 10e6 6.4e9]
    list [format %.1f [expr {$sigma * 1e15}]] [format %.2f [noisecheck::equivalent_dbc $sigma 10e6 6.4e9]]
} -result {138.1 -103.01}

test check-implied-offset {the same noise read at 1 MHz is 20 dB higher} -body {
    set sigma [noisecheck::implied_jitter -103.01 10e6 6.4e9]
    format %.2f [noisecheck::equivalent_dbc $sigma 1e6 6.4e9]
} -result {-83.01}

test check-fom {figure of merit of -103 dBc/Hz at 10 MHz from 6.4 GHz and 0.38 mW} -body {
    format %.2f [noisecheck::figure_of_merit -103 10e6 6.4e9 0.38]
} -result {-163.33}

test check-white-density {flicker removed in power, and a negative density fails} -body {
    list [noisecheck::white_density 3.0 1.0] [catch { noisecheck::white_density -1.0 0.0 }]
} -result {8.0 1}

test check-estimate {devices times points at 32 us} -body {
    format %.3f [noisecheck::estimate 85 1000]
} -result {2.720}

# BUDGET

test check-read-inputs {frequency, spread and rows of an inputs file} -body {
    set inputs [noisecheck::read_inputs [file join $cases noise_check_inputs.txt]]
    list [dict get $inputs frequency] [format %.3g [dict get $inputs spread]] [llength [dict get $inputs isf]] [llength [dict get $inputs noise]]
} -result {6.4e9 3.08e-14 9 6}

test check-read-inputs-nospread {an inputs file without the period spread fails} -body {
    noisecheck::read_inputs [file join $cases noise_check_inputs_nospread.txt]
} -returnCodes error -match glob -result {*lacks the DCO frequency*}

test check-read-inputs-garbled {a word in place of an ISF value fails} -body {
    noisecheck::read_inputs [file join $cases noise_check_inputs_garbled.txt]
} -returnCodes error -match glob -result {not a number in *: one}

test check-isf-at {periodic interpolation, the larger kick left out} -body {
    set tables [noisecheck::isf_tables [dict get [noisecheck::read_inputs [file join $cases noise_check_inputs.txt]] isf]]
    set table [dict get $tables a]
    list [noisecheck::isf_at $table 0.125] [noisecheck::isf_at $table 0.875] [noisecheck::isf_at $table 1.25]
} -result {2.5 2.5 2.0}

# n1 reaches node a with density 4 at phase 0 (ISF 3) and 0 at phase 0.5
# (ISF 1): 36 and 0 weighted, or 18 and 2 at its mean density. n2 reaches a
# and b with opposite signs and density 1: (3 - 1)^2 and (1 - 1)^2 either way.
test check-white-coefficients {known weighted and stationary sums} -body {
    lmap value [noisecheck::white_coefficients [noisecheck::read_inputs [file join $cases noise_check_inputs.txt]]] { format %.6f $value }
} -result {20.000000 12.000000}

test check-coefficient-jitter {inverse of sigma^2 = coefficient / (8 pi^2 f^3)} -body {
    set frequency 6.4e9
    set coefficient [expr {8 * acos(-1) ** 2 * $frequency ** 3 * (100e-15) ** 2}]
    format %.3f [expr {[noisecheck::coefficient_jitter $coefficient $frequency] * 1e15}]
} -result {100.000}

test check-budget-figure {a printed figure is read, a missing one fails} -body {
    list [noisecheck::budget_figure "dco_pn_1mhz_dbc = -78.20\ndco_pn_10mhz_dbc = -103.01\n" dco_pn_10mhz_dbc] \
        [catch { noisecheck::budget_figure "dco_pn_1mhz_dbc = -78.20\n" dco_pn_10mhz_dbc }]
} -result {-103.01 1}

cleanupTests
