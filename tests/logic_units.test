package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build rtl logic_units]
file mkdir $scratch

# UNIT BENCHES
# Runs one bench of tests/logic_units and returns its problems: a compile
# error, a FAIL line, an expected check with no PASS, or no DONE.
proc logic_unit_bench {top sources expected} {
    global root scratch
    set vvp [file join $scratch $top.vvp]
    set files [list [file join $root tests logic_units $top.sv]]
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

test logic-freq-counter {window length, count, single valid pulse} -body {
    logic_unit_bench freq_counter_tb {freq_counter gray_crossing reset_sync} {
        lock_16 lock_56 fast_56 slow_56 lowest_band highest_band one_cycle zero_window
    }
} -result {}

test logic-ref-watchdog {no flag with REF running, flag within four periods, also soon after a return} -body {
    set cases {absent preset_loss quiet_lock quiet_slow quiet_half quiet_near quiet_fast quiet_faster
        quiet_top quiet_step_up quiet_step_down quiet_restart loss_lock loss_lock_return
        loss_late_phase loss_late_phase_return loss_slow loss_slow_return}
    for {set phase 0} {$phase < 8} {incr phase} { lappend cases loss_fll_$phase loss_fll_${phase}_return }
    for {set returned 1} {$returned <= 20} {incr returned} { lappend cases second_loss_$returned }
    logic_unit_bench ref_watchdog_tb {ref_watchdog gray_crossing reset_sync} $cases
} -result {}

test logic-freq-monitor {1 % flagged both ways within 1 us, quiet in lock, below 0.5 % and after a held gap} -body {
    set cases {quiet_lock quiet_on_edge quiet_small_error quiet_small_error_slow latency_floor
        threshold_one short_horizon_quiet short_horizon_two_percent slips_sign disable
        modulus_later modulus_earlier modulus_n14 modulus_edge_search modulus_edge_search_quiet quiet_ref_gap
        held_gap_3 held_gap_4 held_gap_1021 held_gap_1027 held_gap_2051 unheld_gap_3 alarm_after_hold}
    foreach lag {0 1 2} {
        foreach offset {0 37 74} { lappend cases fast_${lag}_$offset slow_${lag}_$offset }
    }
    logic_unit_bench freq_monitor_tb {freq_monitor gray_crossing reset_sync} $cases
} -result {}

test logic-reg-block {reset values, refused N, sticky flags, field positions} -body {
    logic_unit_bench reg_block_tb {reg_block} {
        reset_ctrl reset_loop reset_monitor reset_status accept_15 same_n
        refuse_0 refuse_status_0 refuse_clear_0 refuse_13 refuse_status_13 refuse_clear_13
        refuse_19 refuse_status_19 refuse_clear_19 refuse_31 refuse_status_31 refuse_clear_31
        clear_pulses loop monitor outputs codes trims status_fields status_other
        sticky sticky_clear sticky_held clear_reads_zero unused
    }
} -result {}

cleanupTests
