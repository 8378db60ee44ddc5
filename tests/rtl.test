package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build rtl tests]
file mkdir $scratch
source [file join $root benches cosim demo.tcl]

# UNIT BENCHES
# Returns the problems of one Icarus bench: a compile error, any FAIL line,
# an expected check with no PASS, or a run that did not reach DONE.
proc unit_bench {top sources expected} {
    global root scratch
    set vvp [file join $scratch $top.vvp]
    set files [list [file join $root tests rtl $top.sv]]
    foreach name $sources { lappend files [file join $root rtl $name.sv] }
    if {[catch {exec iverilog -g2012 -o $vvp -s $top {*}$files 2>@1} message]} {
        return "compile: $message"
    }
    if {[catch {exec vvp -n $vvp 2>@1} log]} { return "run: $log" }

    set problems {}
    foreach line [split $log \n] {
        if {[string match "FAIL *" $line]} { lappend problems $line }
    }
    foreach name $expected {
        if {![regexp -line "^PASS $name\$" $log]} { lappend problems "no PASS $name" }
    }
    if {![regexp -line {^DONE$} $log]} { lappend problems "bench did not finish" }
    return $problems
}

test rtl-tdc-capture {capture, ones count, error and range flags} -body {
    unit_bench tdc_capture_tb {tdc_capture} {
        reset known_codes bubble under_range over_range in_range capture_edge count_edge error error_edge
    }
} -result {}

test rtl-loop-filter {loop delay, sign, gains, saturation, preset, hold, gears and restore} -body {
    unit_bench loop_filter_tb {tdc_capture loop_filter} {
        reset loop_delay sign proportional_integral multiplier saturation preset hold gear restore
    }
} -result {}

test rtl-kadra-ctrl {reset state with and without PRESET_LOCK, settle, preset lock and hold} -body {
    unit_bench kadra_ctrl_tb {kadra_ctrl reg_block tdc_capture loop_filter sequencer freq_counter ref_watchdog freq_monitor gray_crossing reset_sync} {
        preset_reset cold_reset cold_settle preset_lock preset_hold preset_quiet
    }
} -result {}

# DEMONSTRATION MEASUREMENT
# Synthetic waveform: REF from 5 ns at 2.5 ns, FINE 256 stepping to the
# listed codes on successive REF falling edges, the first DELAY cycles after
# REF rising edge 4.
proc synthetic_wave {delay codes} {
    set columns [lrepeat 11 {}]
    set change [expr {5e-9 + 4 * 2.5e-9 + $delay * 2.5e-9}]
    for {set index 0} {$index <= 3000} {incr index} {
        set time [expr {$index * 10e-12}]
        set phase [expr {fmod($time - 5e-9 + 2.5e-9, 2.5e-9)}]
        set ref [expr {$time >= 5e-9 && $phase < 1.25e-9 ? 0.7 : 0.0}]
        set code 256
        if {$time >= $change} {
            set step [expr {min(int(($time - $change) / 2.5e-9), [llength $codes] - 1)}]
            set code [lindex $codes $step]
        }
        lset columns 0 end+1 $time
        lset columns 1 end+1 $ref
        for {set bit 0} {$bit < 9} {incr bit} {
            lset columns [expr {$bit + 2}] end+1 [expr {($code >> $bit) & 1 ? 0.7 : 0.0}]
        }
    }
    return $columns
}

test rtl-demo-analyse-known {known delay and codes are read back} -body {
    set result [demo::analyse [synthetic_wave 1.5 {226 225 224}]]
    list [dict get $result fine_before] [dict get $result fine_after] \
        [expr {abs([dict get $result delay_cycles] - 1.5) < 0.01}]
} -result {256 {226 225 224} 1}

test rtl-demo-analyse-late {a 2.5-cycle delay and a rising code read as such} -body {
    set result [demo::analyse [synthetic_wave 2.5 {286 287 288}]]
    list [dict get $result fine_after] [expr {abs([dict get $result delay_cycles] - 2.5) < 0.01}]
} -result {{286 287 288} 1}

test rtl-demo-analyse-crossings {rising and falling crossings are told apart} -body {
    list [loopmeasure::crossings {0 1 2 3 4} {0 1 0 1 0} 0.5 rise] \
         [loopmeasure::crossings {0 1 2 3 4} {0 1 0 1 0} 0.5 fall]
} -result {{0.5 2.5} {1.5 3.5}}

test rtl-demo-analyse-no-change {a FINE that never moves fails} -body {
    demo::analyse [synthetic_wave 100 {256}]
} -returnCodes error -match glob -result {FINE never changed*}

test rtl-demo-analyse-columns {a table without every FINE bit fails} -body {
    demo::analyse [lrange [synthetic_wave 1.5 {226}] 0 9]
} -returnCodes error -match glob -result {expected time, ref and fine0 to fine8*}

test rtl-demo-analyse-garbled {a truncated waveform file fails} -body {
    demo::analyse [spicerun::read_table [file join $root tests cases rtl_garbled_wave.txt]]
} -returnCodes error -match regexp -result {odd column count|not a finite number}

test rtl-demo-analyse-nan {a nan in the waveform fails} -body {
    set columns [synthetic_wave 1.5 {226}]
    lset columns 5 100 nan
    demo::analyse $columns
} -returnCodes error -match glob -result {not a finite number*}

test rtl-demo-analyse-missing {a missing waveform file fails} -body {
    demo::analyse [spicerun::read_table [file join $scratch no_such_wave.txt]]
} -returnCodes error -match glob -result {missing waveform file*}

# CO-SIMULATION IN NGSPICE
test rtl-cosim-demo {FINE steps down by the expected codes 2.5 cycles after the sampled edge} -body {
    set result [demo::run [file join $scratch demo]]
    list [dict get $result fine_before] [dict get $result fine_after] \
        [expr {abs([dict get $result delay_cycles] - 2.5) < 0.02}]
} -output * -match glob -result {256 {230 229 228} 1}

test rtl-cosim-build-parameters {an unknown reset parameter is refused} -body {
    cosim::build [file join $scratch refused] {BAND_RSET 70}
} -returnCodes error -result {unknown cosim parameter BAND_RSET}

test rtl-cosim-missing-logic {a netlist without compiled logic fails} -body {
    cosim::netlist [file join $scratch no_such.vvp]
} -returnCodes error -match glob -result {no compiled logic*}

# RESET AND SYNTHESIS
test rtl-reset {no output is unknown after reset} -body {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    set status [catch {exec tclsh [file join $root benches reset.tcl]} output]
    array set env $saved
    list $status $output
} -result {0 {unknown_outputs = 0}}

test rtl-yosys {the RTL reads and synthesises in Yosys} -body {
    set sources [lsort [glob -directory [file join $root rtl] *.sv]]
    set status [catch {
        exec yosys -q -p "read_slang $sources; hierarchy -top kadra_ctrl; synth -top kadra_ctrl" 2>@1
    } output]
    set status
} -result 0

cleanupTests
