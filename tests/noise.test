package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model noise.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Reference edges every 150 ps and a kicked copy that moves by SHIFTS after the
# edges named, with the two edges after each kick pulled aside as a ring's
# amplitude recovery would.
proc kicked_edges {shifts} {
    set reference {}
    set kicked {}
    set offset 0.0
    for {set n 0} {$n < 40} {incr n} {
        set time [expr {$n * 150e-12}]
        set recovery 0.0
        foreach {index shift} $shifts {
            if {$n == $index + 1} { set offset [expr {$offset + $shift}] }
            if {$n == $index + 1 || $n == $index + 2} { set recovery 0.7e-12 }
        }
        lappend reference $time
        lappend kicked [expr {$time + $offset + $recovery}]
    }
    return [list $reference $kicked]
}

# WAVEFORMS
# noise_wave.txt rises from 0 to 0.7 V over 10 ps every 40 ps from 0 and falls
# over 10 ps from 20 ps, so it crosses 0.35 V rising at 5 ps and falling at 25 ps.

test noise-crossings-rise "rising crossings only" -body {
    lassign [spicerun::read_table [file join $cases noise_wave.txt]] times values
    set edges [noise::crossings $times $values 0.35 rise]
    list [llength $edges] [near [lindex $edges 0] 5e-12 1e-18] [near [lindex $edges 4] 165e-12 1e-18]
} -result {5 1 1}

test noise-crossings-fall "falling crossings only" -body {
    lassign [spicerun::read_table [file join $cases noise_wave.txt]] times values
    set edges [noise::crossings $times $values 0.35 fall]
    list [llength $edges] [near [lindex $edges 0] 25e-12 1e-18] [near [lindex $edges 1] 65e-12 1e-18]
} -result {5 1 1}

test noise-crossings-direction "an unknown direction is an error" -body {
    noise::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result "direction must be*"

test noise-period-known "period of evenly spaced edges" -body {
    near [noise::period [lindex [kicked_edges {}] 0]] 150e-12 1e-20
} -result 1

test noise-period-spread "a period that alternates by 2 fs has a 1.41 fs spread, a steady drift none" -body {
    set edges {0}
    set drift {0}
    for {set n 1} {$n < 20} {incr n} {
        lappend edges [expr {[lindex $edges end] + 150e-12 + ($n % 2 ? 1e-15 : -1e-15)}]
        lappend drift [expr {[lindex $drift end] + 150e-12 + $n * 1e-15}]
    }
    list [near [noise::period_spread $edges] [expr {sqrt(2) * 1e-15}] 1e-20] [near [noise::period_spread $drift] 0 1e-20]
} -result {1 1}

test noise-sample-outside "sampling outside the waveform is an error" -body {
    noise::sample {0 1e-12} {0 1} 2e-12
} -returnCodes error -match glob -result "*outside the waveform"

# KICKS

test noise-shifts-signs "a delay and an advance of unequal size, each in its window" -body {
    lassign [kicked_edges {12 0.5e-12 17 -0.3e-12}] reference kicked
    set kicks {{ring1 0 0.2e-15 12} {ring2 0 0.2e-15 17}}
    set result [noise::shifts [noise::differences $reference $kicked] $kicks]
    lassign [lindex $result 0] first floor1
    lassign [lindex $result 1] second floor2
    list [near $first 0.5e-12 1e-18] [near $second -0.3e-12 1e-18] [expr {$floor1 < 1e-18 && $floor2 < 1e-18}]
} -result {1 1 1}

test noise-shifts-edge "a kick without a whole window before it is an error" -body {
    lassign [kicked_edges {2 0.5e-12}] reference kicked
    noise::shifts [noise::differences $reference $kicked] {{ring1 0 0.2e-15 2}}
} -returnCodes error -match glob -result "*no whole window*"

test noise-differences-count "a kicked run that lost edges is an error" -body {
    lassign [kicked_edges {}] reference kicked
    noise::differences $reference [lrange $kicked 0 30]
} -returnCodes error -match glob -result "kicked run has 31 edges*"

test noise-sensitivity-sign "a delay is a negative sensitivity, twice the charge halves it" -body {
    set one [noise::sensitivity 0.5e-12 0.2e-15 150e-12]
    set two [noise::sensitivity 0.5e-12 0.4e-15 150e-12]
    list [near $one [expr {-2 * acos(-1) * 0.5 / 150 / 0.2e-15}] 1] [near [expr {$one / $two}] 2 1e-12] \
        [expr {[noise::sensitivity -0.5e-12 0.2e-15 150e-12] > 0}]
} -result {1 1 1}

test noise-phase "phase from the last rising edge" -body {
    set edges {0 150e-12 300e-12}
    list [near [noise::phase_of $edges 180e-12 150e-12] 0.2 1e-12] [near [noise::phase_of $edges 290e-12 150e-12] [expr {14 / 15.0}] 1e-12]
} -result {1 1}

test noise-schedule "every node gets its phases, and one larger kick right after its second" -body {
    set edges {}
    for {set n 0} {$n < 400} {incr n} { lappend edges [expr {$n * 150e-12}] }
    set kicks [noise::schedule $edges 150e-12]
    set ring2 [lmap kick $kicks { if {[lindex $kick 0] ne "ring2"} continue; set kick }]
    set phases [lmap kick $ring2 { noise::phase_of $edges [lindex $kick 1] 150e-12 }]
    set larger [lsearch -all -index 2 -real $kicks [expr {2 * $noise::kick_charge}]]
    set twin [lindex $kicks [expr {[lindex $larger 1] - 1}]]
    list [llength $kicks] [llength $ring2] [llength $larger] [near [lindex $phases 1] 0.125 1e-9] \
        [near [lindex $phases 2] 0.125 1e-9] [lindex $twin 0] [near [lindex $phases 3] 0.225 1e-9]
} -result {44 11 4 1 1 ring2 1}

test noise-schedule-short "too short a run for the kicks is an error" -body {
    noise::schedule {0 150e-12 300e-12 450e-12} 150e-12
} -returnCodes error -match glob -result "*too short*"

proc ring_edges {frequency stop} {
    set edges {}
    for {set n 0} {$n / $frequency <= $stop} {incr n} { lappend edges [expr {$n / $frequency}] }
    return $edges
}

test noise-run-length "the run holds the schedule down to 3 % below the target, not 5 %" -body {
    set stop [noise::run_length]
    set slow [expr {0.97 * $noise::target_hz}]
    set slower [expr {0.95 * $noise::target_hz}]
    list [llength [noise::schedule [ring_edges $slow $stop] [expr {1 / $slow}]]] \
        [catch {noise::schedule [ring_edges $slower $stop] [expr {1 / $slower}]}]
} -result {44 1}

test noise-bias-points "node voltages at phases of a late whole cycle" -body {
    # ring1 ramps at 1 V/ns, so its value is the time in ns
    set times {}
    for {set i 0} {$i <= 100} {incr i} { lappend times [expr {$i * 10e-12}] }
    set ramp [lmap t $times { expr {$t * 1e9} }]
    set flat [lrepeat 101 0.3]
    set columns [list $times $flat $ramp $flat $flat $flat]
    set edges {0 150e-12 300e-12 450e-12 600e-12 750e-12 900e-12}
    set points [noise::bias_points $columns $edges 150e-12 1e-9]
    set point [lindex $points 4]
    list [llength $points] [near [lindex $point 0] 0.25 1e-12] [near [lindex $point 1] [expr {0.6 + 0.0375}] 1e-9] \
        [near [lindex $point 2] 0.3 1e-12]
} -result {16 1 1 1}

# NETLIST

test noise-gate-fins "pmos and nmos gate fins on one port" -body {
    set text [spicerun::read_file [file join $cases noise_cells.spice]]
    list [noise::gate_fins $text div_retime in] [noise::gate_fins $text clkmux dco]
} -result {{2 3} {5 6}}

test noise-gate-port "a port the cell lacks is an error" -body {
    noise::gate_fins [spicerun::read_file [file join $cases noise_cells.spice]] clkmux clk
} -returnCodes error -match glob -result "clkmux has no port clk"

test noise-subckt-named "devices of the named subcircuit only, continuation lines joined, bulk last" -body {
    noise::subckt ".subckt other a b\nN1 a b 0 0 nmos_lvt nfin=9\n.ends\n.subckt dco en out vdd vss\nN1 mid en vdd vdd pmos_lvt nfin=4\nN2 out mid vss\n+ vss nmos_lvt nfin=2\nC1 mid vss 1f\n.ends\n" dco
} -result {{en out vdd vss} {{n1 mid en vdd pmos_lvt 4 vdd} {n2 out mid vss nmos_lvt 2 vss}}}

test noise-subckt-fins "a device without nfin is an error" -body {
    noise::subckt [spicerun::read_file [file join $cases noise_cells.spice]] nofins
} -returnCodes error -match glob -result "device without nfin*"

# DEVICE NOISE

test noise-spectrum "white and flicker parts from amplitude densities" -body {
    # flicker 1e-22 A^2/Hz at 1 MHz falling as 1/f, white 4e-24 A^2/Hz
    set frequencies {1e5 1e6 1e7 1e8 1e9}
    set flicker [lmap f $frequencies { expr {sqrt(1e-22 * 1e6 / $f)} }]
    set total [lmap f $frequencies a $flicker { expr {sqrt($a ** 2 + 4e-24)} }]
    lassign [noise::spectrum $frequencies $total $flicker] white reference slope
    list [near $white 4e-24 1e-30] [near $reference 1e-22 1e-30] [near $slope 1.0 1e-9]
} -result {1 1 1}

test noise-spectrum-reference "no decade around 1 MHz is an error" -body {
    noise::spectrum {1e6 1e7 1e8} {1 1 1} {1 1 1}
} -returnCodes error -match glob -result "no decade*"

test noise-stage-variance "q t / I for a shot-noise stage" -body {
    set charge 1.602e-19
    set variance [noise::stage_variance [expr {2 * $charge * 100e-6}] 100e-6 10e-12]
    near $variance [expr {$charge * 10e-12 / 100e-6}] 1e-35
} -result 1

# BUDGET

test noise-budget-python "the Python budget's own tests" -body {
    set status [catch {exec python3 [file join $root tests noise_budget_test.py] 2>@1} output]
    list $status [regexp {OK} $output]
} -result {0 1}

test noise-budget-missing "a missing inputs file fails the budget" -body {
    noise::budget [file join $cases noise_absent.txt] {}
} -returnCodes error -match glob -result "*noise_absent.txt*"

test noise-budget-key "an unknown loop parameter is an error" -body {
    noise::budget [file join $cases noise_white.txt] {bandwidth 2e7}
} -returnCodes error -result "unknown budget parameter bandwidth"

test noise-budget-origin "parameters left out come from the plan and say so" -body {
    set report [noise::budget [file join $cases noise_white.txt] {gain 0.145}]
    list [regexp {zero_hz, delay_cycles, step_ps, fine_step_hz from the plan} $report] [regexp {jitter_ps = [0-9.]+} $report]
} -result {1 1}

cleanupTests
