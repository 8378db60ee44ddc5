source [file join [file dirname [file normalize [info script]]] lib inlock.tcl]

# REGISTER WRITES
# Cycles count REF rising edges after reset release, which comes SETTLE
# cycles after REF starts. Each CTRL write keeps enable, N = 16 and the
# monitor enable at their reset values and changes only the bypass request
# (bit 6), and REF reaches CLK_OUT about two edges after a write. The first
# write waits for the fourth edge: written at the first, the run at ff
# stopped with "Timestep too small" in the switch back to the DCO
# (doc/notes/mux-write-timing.md).
set write_bypass 4
set write_dco 8
set after 3
set ctrl_reset [expr {1 | ($inlock::modulus << 1) | (1 << 7)}]
set bypass_on [expr {$ctrl_reset | (1 << 6)}]

set dir [inlock::open_bench {WRITE1_CYCLE WRITE1_ADDR WRITE1_DATA WRITE2_CYCLE WRITE2_ADDR WRITE2_DATA} {}]
set half [expr {[spicerun::setting vdd] / 2.0}]
set period $inlock::ref_period
set dco_period [expr {1.0 / ($inlock::target_ghz * 1e9)}]

# LOOP IN LOCK WITH TWO SWITCHES
set writes [list WRITE1_CYCLE $write_bypass WRITE1_ADDR 0 WRITE1_DATA $bypass_on \
    WRITE2_CYCLE $write_dco WRITE2_ADDR 0 WRITE2_DATA $ctrl_reset]
set state [inlock::start $writes]
set settle $inlock::settle
set edges [inlock::reference_edges [dict get $state first_edge] [expr {$settle + $write_dco + $after + 1}]]
set tstop [lindex $edges end]
set log [spicerun::run mux [inlock::deck $state $edges $tstop mux {v(ref) v(code) v(bypass) v(mux_state) v(clk_out) v(div_clk)}]]
set data [inlock::columns [file join $dir mux.txt] {ref code bypass state clock div}]
set time [dict get $data time]
inlock::check_edges $state $time [dict get $data div]
set tstop [lindex $time end]
set clock [dict get $data clock]
set mux_state [dict get $data state]

# SHORTEST PHASE
set first_write [lindex $edges [expr {$settle + $write_bypass - 1}]]
lassign [inlock::shortest_phase $time $clock $half [list [list $first_write $tstop]]] shortest at
puts "shortest CLK_OUT phase [format %.1f [expr {$shortest * 1e12}]] ps from [format %.3f [expr {$at * 1e9}]] ns"

# SELECTED CLOCK
# REF must reach CLK_OUT over the two REF edges up to the second write, and
# the DCO over the last half period of the run.
set second_write [lindex $edges [expr {$settle + $write_dco - 1}]]
set errors [inlock::switch_error $time $clock $mux_state $half \
    [expr {$second_write - 1.9 * $period}] [expr {$second_write + 0.5 * $period}] ref $period]
incr errors [inlock::switch_error $time $clock $mux_state $half \
    [expr {$tstop - 0.5 * $period}] $tstop dco $dco_period]

# SWITCH TIMES
foreach direction {rise fall} write [list $first_write $second_write] name {bypass DCO} {
    set found [lmap t [loopmeasure::crossings $time $mux_state $half $direction] {
        if {$t < $write} continue
        set t
    }]
    if {[llength $found]} {
        puts "mux state [expr {$direction eq "rise" ? "rose" : "fell"}] [format %.2f [expr {([lindex $found 0] - $write) * 1e9}]] ns after the $name write"
    } else {
        puts "mux state did not change after the $name write"
    }
}
puts "TDC codes at the writes: [lmap t [list $first_write $second_write] {
    expr {round([loopmeasure::sample $time [dict get $data code] [expr {$t + $period / 2 - 50e-12}]])}
}]"

spicerun::figure min_phase_ps [format %.2f [expr {$shortest * 1e12}]]
spicerun::figure errors $errors
kadra::run_statistics $log

# BENCH CPU
source [file join [file dirname [file normalize [info script]]] lib cost.tcl]
cost::report
