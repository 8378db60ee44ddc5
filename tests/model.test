package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib spicerun.tcl]
source [file join $root benches lib dco.tcl]
source [file join $root benches lib tdc.tcl]
source [file join $root model measure.tcl]
source [file join $root model loop_model.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# The logic simulator of a model run can still be closing its files when the
# run returns, so a folder is removed with a few retries.
proc remove_folder {path} {
    for {set attempt 0} {$attempt < 5} {incr attempt} {
        if {![catch {file delete -force $path}]} { return }
        after 200
    }
    file delete -force $path
}

# PARAMETER SETS
# model_params_good.txt: band b runs at 3 + 0.06 b GHz at fine 0 and 0.97
# times that at fine 511; the step is 2.75 ps at trim 16.

test model-params-read "a good set reads whole" -body {
    set set [params::read [file join $cases model_params_good.txt]]
    list [llength [dict get $set table]] [dict get $set corner] [dict get $set tdc_codes] \
        [dict get $set divider_delay_ps] [dict get $set dll_settle_ns] [string match "typed by hand*" [dict get $set source]]
} -result {128 tt 84 30.000 100.000 1}

test model-params-frequency "period linear in FINE between the band's ends" -body {
    set set [params::read [file join $cases model_params_good.txt]]
    set middle [expr {2.0 / (1 / 3.0 + 1 / 2.91)}]
    list [near [params::frequency $set 0 0] 3.0 1e-9] [near [params::frequency $set 0 511] 2.91 1e-9] \
        [near [params::frequency $set 0 255.5] $middle 1e-9]
} -result {1 1 1}

test model-params-fine-gain "fine gain is f squared times the period slope, positive" -body {
    set set [params::read [file join $cases model_params_good.txt]]
    set f [params::frequency $set 10 0]
    set slope [expr {(1 / 3.5433 - 1 / 3.6530) / 511.0}]
    near [params::fine_gain $set 10 0] [expr {$f * $f * (1 / (3.6 * 0.97) - 1 / 3.6) / 511.0}] 1e-9
} -result 1

test model-params-step "step exact at a measured code, between codes linear in speed" -body {
    set set [params::read [file join $cases model_params_good.txt]]
    set s8 [expr {2.75 * (1 + 0.012 * 8)}]
    set between [expr {2.0 / (1 / $s8 + 1 / 2.75)}]
    list [near [params::step $set 16] 2.75 1e-4] [near [params::step $set 12] $between 1e-4]
} -result {1 1}

test model-params-step-outside "a trim code outside the measured ones fails" -body {
    params::step [params::read [file join $cases model_params_good.txt]] 40
} -returnCodes error -match glob -result "*outside the measured codes*"

test model-params-garbled "a letter in a frequency fails" -body {
    params::read [file join $cases model_params_garbled.txt]
} -returnCodes error -match glob -result "*line 8: '3.2O100' is not a number*"

test model-params-missing "a missing line fails" -body {
    params::read [file join $cases model_params_missing.txt]
} -returnCodes error -match glob -result "*no dll_settle_ns line*"

test model-params-no-file "a missing file fails" -body {
    params::read [file join $cases no_such_params.txt]
} -returnCodes error -match glob -result "no model parameter file*"

test model-params-round-trip "writer and reader agree, and the writer refuses a short table" -setup {
    set path [file join [temporaryDirectory] model_round_trip.txt]
} -body {
    set set [params::read [file join $cases model_params_good.txt]]
    dict set set source "round trip"
    params::write $path $set
    set again [params::read $path]
    set short [dict replace $set table [lrange [dict get $set table] 0 126]]
    list [dict get $again source] [lindex [dict get $again table] 127] [dict get $again trims] \
        [catch {params::write $path $short} message] $message
} -cleanup {
    file delete $path
} -result {{round trip} {10.62000 10.30140} {0 3.2780 8 3.0140 16 2.7500 24 2.4860 31 2.2550} 1 {parameter set has 127 bands, not 128}}

test model-params-missing-trim "a set without a step for trim 8 fails" -body {
    set set [params::read [file join $cases model_params_good.txt]]
    dict unset set trims 8
    params::check $set
} -returnCodes error -result "parameter set has no step for trim code 8"

# MEASUREMENT PROCS

test model-params-difference-same "a set against itself differs by nothing" -body {
    set set [params::read [file join $cases model_params_good.txt]]
    params::difference $set $set
} -result {0.0 none}

test model-params-difference-band "one band end 3 % fast shows as 3 % at that end" -body {
    set set [params::read [file join $cases model_params_good.txt]]
    set table [dict get $set table]
    lset table 40 0 [expr {[lindex $table 40 0] * 1.03}]
    lassign [params::difference [dict replace $set table $table] $set] percent field
    list [format %.2f $percent] $field
} -result {3.00 {band 40 fine0}}

test model-params-difference-offset "the TDC offset counts as a share of the step" -body {
    set set [params::read [file join $cases model_params_good.txt]]
    set moved [dict replace $set tdc_offset_ps [expr {[dict get $set tdc_offset_ps] + 0.275}]]
    lassign [params::difference $moved $set] percent field
    list [format %.1f $percent] $field
} -result {10.0 tdc_offset_ps}

test model-params-difference-settle "a DLL settling one cycle longer shows" -body {
    set set [params::read [file join $cases model_params_good.txt]]
    set slower [dict replace $set dll_settle_ns [expr {[dict get $set dll_settle_ns] + 2.5}]]
    lindex [params::difference $slower $set] 1
} -result dll_settle_ns

test model-params-difference-committed "the committed logic bench sets read and compare" -body {
    lmap corner {tt ss ff} {
        set set [params::read [file join $cases logic_params_$corner.txt]]
        lindex [params::difference $set $set] 0
    }
} -result {0.0 0.0 0.0}

test model-nearest-trim "nearest step to the target whatever the order" -body {
    list [measure::nearest_trim {0 3.3 16 2.7 31 2.2} 2.75e0] [measure::nearest_trim {31 2.2 16 2.7 0 3.3} 2.75] \
        [measure::nearest_trim {0 2.9 8 2.8} 2.75] [measure::nearest_trim {8 2.8 0 2.9} 2.75]
} -result {16 16 8 8}

test model-nearest-trim-garbled "a step that is not a number fails" -body {
    measure::nearest_trim {0 3.3 16 x} 2.75
} -returnCodes error -result "trim 16: bad step 'x'"

# Steps of 2.4, 2.9 and 3.4 ps at codes 16, 8 and 0: 1/step is linear in
# the code between them, so 2.75 ps lies at code 10.4 and 10 is nearest.
test model-target-trim "the code nearest the target between measured codes" -body {
    list [measure::target_trim {0 3.4 8 2.9 16 2.4} 2.75] [measure::target_trim {16 2.4 0 3.4 8 2.9} 2.75]
} -result {10 10}

test model-target-trim-end "a target beyond the slowest code gives code 0" -body {
    measure::target_trim {0 3.4 8 2.9 16 2.4 31 2.0} 3.6
} -result 0

test model-target-trim-garbled "a step that is not a number fails" -body {
    measure::target_trim {0 3.4 8 x 16 2.4 31 2.0} 2.75
} -returnCodes error -match glob -result "*non-numeric string*"

test model-bracket-closest "the narrowest sign change, whatever the order" -body {
    list [measure::bracket {{0.7 -3} {0.3 2} {0.45 -1}}] [measure::bracket {{0.45 -1} {0.3 2} {0.7 -3}}]
} -result {{0.3 2 0.45 -1} {0.3 2 0.45 -1}}

test model-bracket-none "no sign change gives nothing" -body {
    measure::bracket {{0.7 -3} {0.55 -2}}
} -result {}

# A pump that moves the control half way to 0.4 V each cycle on a 100 fF
# capacitor; 9 tau2 is 100 ps slow at 0.7 V and linear in the control.
proc pump_conversions {} {
    set result {}
    foreach vctrl {0.7 0.55 0.4} {
        set charge [expr {-0.5 * 100e-15 * ($vctrl - 0.4)}]
        set delay [expr {200e-12 + 100e-12 * ($vctrl - 0.4) / 0.3}]
        lappend result [list $vctrl $charge $delay]
    }
    return $result
}

test model-dll-settle-known "seven halvings bring 100 ps within 1 ps" -body {
    near [measure::dll_settle [pump_conversions] 100e-15 2.5e-9 1e-12] 17.5e-9 1e-15
} -result 1

test model-dll-settle-capacitor "twice the capacitor takes longer" -body {
    expr {[measure::dll_settle [pump_conversions] 200e-15 2.5e-9 1e-12] > 3e-8}
} -result 1

test model-dll-settle-order "the order of the conversions does not matter" -body {
    near [measure::dll_settle [lreverse [pump_conversions]] 100e-15 2.5e-9 1e-12] 17.5e-9 1e-15
} -result 1

test model-dll-settle-garbled "a conversion that is not a number fails" -body {
    measure::dll_settle {{0.7 x 3e-10} {0.4 0 2e-10}} 100e-15 2.5e-9 1e-12
} -returnCodes error -match glob -result "*non-number 'x'*"

test model-dll-settle-one "one conversion is not enough" -body {
    measure::dll_settle {{0.7 -1e-15 3e-10}} 100e-15 2.5e-9 1e-12
} -returnCodes error -result "DLL settling needs at least two evaluations"

test model-dll-settle-no-lock "a charge of one sign has no lock point" -body {
    measure::dll_settle {{0.7 1e-15 3e-10} {0.4 1e-15 2e-10}} 100e-15 2.5e-9 1e-12
} -returnCodes error -result "the pump's charge does not change sign over the evaluations"

test model-dll-settle-four "evaluations of the DLL's deck carry the falling-edge error as well" -body {
    set evaluations [lmap evaluation [pump_conversions] { linsert $evaluation end 1e-12 }]
    near [measure::dll_settle $evaluations 100e-15 2.5e-9 1e-12] 17.5e-9 1e-15
} -result 1

# Every evaluation above the lock point, as a secant search can leave them.
test model-dll-settle-lock-given "a lock point given needs no sign change of the charge" -body {
    set evaluations [lrange [pump_conversions] 0 1]
    lappend evaluations [list 0.4001 [expr {-0.5 * 100e-15 * 0.0001}] [expr {200e-12 + 100e-12 * 0.0001 / 0.3}]]
    near [measure::dll_settle $evaluations 100e-15 2.5e-9 1e-12 0.4001] 17.5e-9 1e-15
} -result 1

test model-dll-settle-lock-outside "a lock point outside the evaluations fails" -body {
    measure::dll_settle [pump_conversions] 100e-15 2.5e-9 1e-12 0.35
} -returnCodes error -result "lock point 0.35 V lies more than 1 mV outside the evaluations"

test model-dll-settle-lock-past "a lock point a fraction of a millivolt past the evaluations holds the nearest delay" -body {
    near [measure::dll_settle [pump_conversions] 100e-15 2.5e-9 1e-12 0.3998] 17.5e-9 1e-15
} -result 1

test model-dll-settle-lock-garbled "a lock point that is not a number fails" -body {
    measure::dll_settle [pump_conversions] 100e-15 2.5e-9 1e-12 0.4x
} -returnCodes error -result "lock point is not a number: 0.4x"

test model-dll-settle-five "an evaluation of five fields fails" -body {
    measure::dll_settle {{0.7 -1e-15 3e-10 0 0} {0.4 1e-15 2e-10 0 0}} 100e-15 2.5e-9 1e-12
} -returnCodes error -match glob -result "*is not {vctrl charge delay ?error?}"

test model-pump-capacitance "loop capacitor read and scaled" -body {
    near [measure::pump_capacitance [file join $cases model_pump.spice] 1.2] 120e-15 1e-20
} -result 1

test model-pump-capacitance-missing "no capacitor on vctrl fails" -body {
    measure::pump_capacitance [file join $cases model_params_good.txt] 1.0
} -returnCodes error -match glob -result "no loop capacitor on vctrl*"

# Input rises through half supply at 97.5 ps and every 100 ps after, the
# output at 327.5 and 727.5 ps, 30 ps after an input edge, and falls 30 ps later.
proc edge_waves {} {
    set times {}
    set input {}
    set output {}
    for {set t 0} {$t <= 1000} {incr t 5} {
        lappend times [expr {$t * 1e-12}]
        lappend input [expr {($t % 100) < 50 ? 0.7 : 0.0}]
        set high [expr {($t >= 330 && $t < 360) || ($t >= 730 && $t < 760)}]
        lappend output [expr {$high ? 0.7 : 0.0}]
    }
    return [list $times $input $output]
}

test model-edge-delay-known "rising to rising, from the last input edge" -body {
    lassign [edge_waves] times input output
    near [measure::edge_delay $times $input $output 0.35] 30e-12 1e-15
} -result 1

test model-edge-delay-one "a single output edge fails" -body {
    lassign [edge_waves] times input output
    measure::edge_delay [lrange $times 0 100] [lrange $input 0 100] [lrange $output 0 100] 0.35
} -returnCodes error -result "fewer than two output edges"

# LINEAR LOOP

test model-loop-gains "the RTL's final-gear gains at reset, a zero at 1.7 MHz" -body {
    set zero [expr {log(1 + $model::ki / $model::kp) / (2 * acos(-1) * 2.5e-9)}]
    list $model::kp $model::ki $model::target_gain $model::loop_delay [near $zero 1.676e6 0.005e6]
} -result {2.5625 0.068359375 0.145 2.5 1}

test model-bandwidth-nominal "G = 0.145, 2.5 cycles, even split: 20.3 MHz and 1.44 dB" -body {
    lassign [model::bandwidth [expr {0.145 / $model::kp}] $model::kp $model::ki 0.5] bandwidth peaking
    list [near $bandwidth 20.33e6 0.1e6] [near $peaking 1.44 0.03]
} -result {1 1}

test model-bandwidth-gain "twice the gain is wider and peaks more" -body {
    lassign [model::bandwidth [expr {0.29 / $model::kp}] $model::kp $model::ki 0.5] bandwidth peaking
    list [expr {$bandwidth > 30e6}] [expr {$peaking > 4.0}]
} -result {1 1}

test model-bandwidth-split "more of the DIV period on the newer code is less delay and less peaking" -body {
    set g [expr {0.145 / $model::kp}]
    lassign [model::bandwidth $g $model::kp $model::ki 0.9] early_width early_peak
    lassign [model::bandwidth $g $model::kp $model::ki 0.1] late_width late_peak
    list [near $early_peak 1.33 0.03] [near $late_peak 1.60 0.03] [expr {$early_width < $late_width}]
} -result {1 1 1}

test model-linear-step-first "the first change lands in the fourth cycle with the split" -body {
    set errors [model::linear_step 0.1 2.0 0.5 0.6 30.0 5]
    # edge 0 changes by -0.1 (2.0 + 0.5) 30 = -7.5, edge 1 by -0.1 (2.0 30 + 0.5 60) = -9
    list [lrange $errors 0 2] [near [lindex $errors 3] [expr {30 - 0.6 * 7.5}] 1e-9] \
        [near [lindex $errors 4] [expr {30 - 0.6 * 7.5 - 0.6 * 9 - 0.4 * 7.5}] 1e-9]
} -result {{30.0 30.0 30.0} 1 1}

test model-linear-step-sign "a positive error falls" -body {
    set errors [model::linear_step [expr {0.145 / $model::kp}] $model::kp $model::ki 0.55 30.0 12]
    expr {[lindex $errors end] < 5 && [lindex $errors 3] < [lindex $errors 2]}
} -result 1

test model-multiplier "0.145 over the unity gain in 8 fractional bits" -body {
    list [model::multiplier 0.29] [model::multiplier 0.145] [model::multiplier 0.2]
} -result {0.5 1.0 0.7265625}

test model-largest-difference "share of the first initial value, either order" -body {
    list [near [model::largest_difference {30 20 10} {30 24 9}] [expr {4 / 30.0}] 1e-12] \
        [near [model::largest_difference {30 24 9} {30 20 10}] [expr {4 / 30.0}] 1e-12]
} -result {1 1}

test model-largest-difference-length "responses of unequal length fail" -body {
    model::largest_difference {30 20} {30}
} -returnCodes error -result "responses differ in length"

test model-code-gain "N times the fine period step over the TDC step" -body {
    set set [params::read [file join $cases model_params_good.txt]]
    set slope [expr {(1 / (3.0 * 0.97) - 1 / 3.0) / 511.0 * 1e-9}]
    near [model::code_gain $set 0 0 16 16] [expr {16 * $slope / 2.75e-12}] 1e-9
} -result 1

test model-quantized-still "a lag inside code 42 stays where it is" -body {
    set set [params::read [file join $cases model_params_good.txt]]
    set lag [expr {(2.0 + 41.5 * 2.75) * 1e-12}]
    set lags [model::quantized_step $set 57 256 16 16 1.0 $lag 10]
    expr {abs([lindex $lags end] - $lag) < 1e-18}
} -result 1

test model-quantized-first-change "late DIV: unchanged for two cycles, then earlier by the split share" -body {
    set set [params::read [file join $cases model_params_good.txt]]
    set lag [expr {(2.0 + 42 * 2.75 + 30) * 1e-12}]
    set lags [model::quantized_step $set 57 256 16 16 1.0 $lag 4]
    # code 53, FINE down by round((11 * 2624 + 11 * 70) / 1024) = 29
    lassign [lindex [dict get $set table] 57] high low
    set slope [expr {(1.0 / $low - 1.0 / $high) / 511.0 * 1e-9}]
    set expected [expr {$lag - (0.5 + $lag / 2.5e-9) * 16 * 29 * $slope}]
    list [near [lindex $lags 1] $lag 1e-18] [near [lindex $lags 2] $lag 1e-18] [near [lindex $lags 3] $expected 0.02e-12]
} -result {1 1 1}

test model-quantized-multiplier "twice the multiplier moves FINE by 58 where one moves it by 29" -body {
    set set [params::read [file join $cases model_params_good.txt]]
    set lag [expr {(2.0 + 42 * 2.75 + 30) * 1e-12}]
    set lags [model::quantized_step $set 57 256 16 16 2.0 $lag 4]
    lassign [lindex [dict get $set table] 57] high low
    set slope [expr {(1.0 / $low - 1.0 / $high) / 511.0 * 1e-9}]
    near [lindex $lags 3] [expr {$lag - (0.5 + $lag / 2.5e-9) * 16 * 58 * $slope}] 0.02e-12
} -result 1

test model-start-figures-locked "lock and relock in microseconds" -body {
    model::start_figures cold 8.5e-6 {release 3.6e-9 lock 2.5e-6 relock 0.4e-6 cal_fail 0 dropout {5e-6 6e-6}}
} -result {{lock_us = 2.500} {relock_us = 0.400}}

test model-start-figures-none "no lock flag prints a lower bound that says so" -body {
    set lines [model::start_figures trim0 6e-6 {release 4e-9 lock {} relock {} cal_fail 1}]
    list [llength $lines] [lindex $lines 0] [string match "*lower bound*" [lindex $lines 1]] [lindex $lines 2]
} -result {3 {trim0 raised cal_fail} 1 {lock_us = 5.996}}

test model-start-figures-no-relock "no relock after the dropout prints its bound" -body {
    lindex [model::start_figures cold 8.5e-6 {release 3.6e-9 lock 2.5e-6 relock {} cal_fail 0 dropout {5e-6 6e-6}}] end
} -result {relock_us = 2.500}

test model-lock-control-checks "a check every 0.25 us from 1 us, the last leg running to the stop" -setup {
    set text [model::lock_control 2e-6 0 0.35]
} -body {
    list [regexp -all -line {^stop when time > } $text] [regexp -all -line {^resume$} $text] \
        [regexp -all -line {^run$} $text] [regexp -all -line {^delete all$} $text] \
        [lindex [regexp -all -inline -line {^stop when time > \S+$} $text] end]
} -result {4 4 1 4 {stop when time > 1.750000e-06}}

test model-lock-control-after "the lock flag is read only over intervals that begin at or after the dropout's end" -setup {
    set text [model::lock_control 2e-6 1.5e-6 0.35]
} -body {
    regexp -all -inline -line {^let low = .*$} $text
} -result {{let low = vecmin(v(locked) + 10 * (time lt 1.500000e-06))}}

test model-lock-control-blocks "every if has its end" -body {
    set text [model::lock_control 8.5e-6 6e-6 0.35]
    expr {[regexp -all -line {^if } $text] == [regexp -all -line {^end$} $text]}
} -result 1

# CODE WAVEFORMS AND DECK STEP

test model-bit-waveform "a bit steps only where it changes, each change one edge long" -body {
    set settings {{5 0 0 1e-9} {4 511 1e-9 2e-9} {4 0 2e-9 3e-9}}
    list [dco::bit_waveform $settings band 0 0.7 10e-12] [dco::bit_waveform $settings band 2 0.7 10e-12] \
        [dco::bit_waveform $settings fine 8 0.7 10e-12]
} -result {{pwl(0 0.7 1e-09 0.7 1.01e-09 0.0)} {pwl(0 0.7)} {pwl(0 0.0 1e-09 0.0 1.01e-09 0.7 2e-09 0.7 2.01e-09 0.0)}}

test model-bit-waveform-name "an unknown code name fails" -body {
    dco::bit_waveform {{5 0 0 1e-9}} trim 0 0.7 10e-12
} -returnCodes error -result "no code named 'trim'"

test model-bit-waveform-empty "no settings fail" -body {
    dco::bit_waveform {} fine 0 0.7 10e-12
} -returnCodes error -result "no settings for the fine code"

test model-coarse-step "the deck's 1 ps step becomes the coarse one, and only that" -setup {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_CORNER) tt
} -body {
    measure::coarse "title\nr1 a 0 1p\n.tran 1p 2.35e-9\n.end\n"
} -cleanup {
    array unset ::env SIGNOFF_*
    array set ::env $saved
} -result "title\nr1 a 0 1p\n.tran 2p 2.35e-9\n.end\n"

test model-coarse-step-ff "ff keeps the 1 ps step" -setup {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_CORNER) ff
} -body {
    measure::coarse "title\n.tran 1p 2.35e-9\n.end\n"
} -cleanup {
    array unset ::env SIGNOFF_*
    array set ::env $saved
} -result "title\n.tran 1p 2.35e-9\n.end\n"

test model-coarse-step-missing "a deck without a 1 ps .tran line fails" -setup {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_CORNER) tt
} -body {
    measure::coarse "title\n.tran 0.5p 2e-9\n.end\n"
} -cleanup {
    array unset ::env SIGNOFF_*
    array set ::env $saved
} -returnCodes error -match glob -result "no .tran line*"

# LINE X STEP

proc line_x_folder {x16_rise} {
    set folder [file join [temporaryDirectory] model_line_x]
    file mkdir $folder
    set out [open [file join $folder line_x.txt] w]
    set times {0 100e-12 110e-12 400e-12 900e-12}
    if {$x16_rise ne "never"} {
        lappend times [expr {$x16_rise - 5e-12}] [expr {$x16_rise + 5e-12}]
    }
    foreach t [lsort -real $times] {
        set x0 [expr {$t < 100e-12 ? 0.0 : ($t > 110e-12 ? 0.7 : 0.7 * ($t - 100e-12) / 10e-12)}]
        set x16 [expr {$x16_rise eq "never" || $t <= $x16_rise - 5e-12 ? 0.0 : 0.7}]
        puts $out "$t $x0 $t $x16"
    }
    close $out
    return $folder
}
proc steps_done {code} { return [list done $code] }

test model-trim-step "tau1 is a sixteenth of x0 to x16, the step a ninth of that" -setup {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_VDD) 0.7
    set measure::steps {}
} -body {
    set queued [measure::trim_measured 16 steps_done [line_x_folder 505e-12]]
    list $queued [near [dict get $measure::steps 16] [expr {400e-12 / 16 / 9}] 1e-16]
} -cleanup {
    file delete -force [file join [temporaryDirectory] model_line_x]
    array unset ::env SIGNOFF_*
    array set ::env $saved
} -result {{done 16} 1}

test model-trim-step-no-edge "a line whose last tap never rises fails" -setup {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_VDD) 0.7
} -body {
    measure::trim_measured 16 steps_done [line_x_folder never]
} -cleanup {
    file delete -force [file join [temporaryDirectory] model_line_x]
    array unset ::env SIGNOFF_*
    array set ::env $saved
} -returnCodes error -match glob -result "no rise crossing of 0.35*"

# PARALLEL RUNS

proc small_deck {value} {
    return "small\nv1 a 0 $value\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
}
proc record_done {name folder} {
    lappend ::finished $name [file tail $folder]
    if {$name eq "first"} { return [list [measure::deck_job third [small_deck 3] {record_done third}]] }
    return {}
}

test model-run-jobs "every deck runs in its own folder, and a finished one can queue more" -setup {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) [file join [temporaryDirectory] model_jobs]
    set ::finished {}
} -body {
    measure::run_jobs [list [measure::deck_job first [small_deck 1] {record_done first}] [measure::deck_job second [small_deck 2] {record_done second}]]
    list [lsort -stride 2 $::finished] [file exists [file join $::env(SIGNOFF_DIR) third third.log]]
} -cleanup {
    file delete -force [file join [temporaryDirectory] model_jobs]
    array unset ::env SIGNOFF_*
    array set ::env $saved
} -result {{first first second second third third} 1}

test model-run-jobs-failure "a deck that fails names its job" -setup {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) [file join [temporaryDirectory] model_jobs]
    set ::finished {}
} -body {
    measure::run_jobs [list [measure::deck_job good [small_deck 1] {record_done good}] [measure::deck_job broken "broken\nr1 a 0 1k\nx1 a nosuchcell\n.op\n.end\n" {record_done broken}]]
} -cleanup {
    file delete -force [file join [temporaryDirectory] model_jobs]
    array unset ::env SIGNOFF_*
    array set ::env $saved
} -returnCodes error -match glob -result "broken: *"

proc record_each {} {
    lappend ::finished each [llength $::finished]
    if {!$::each_queued && "second" in $::finished} {
        set ::each_queued 1
        return [list [measure::deck_job fourth [small_deck 4] {record_done fourth}]]
    }
    return {}
}

test model-run-jobs-each "the command given runs after every job and can queue more" -setup {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) [file join [temporaryDirectory] model_jobs]
    set ::finished {}
    set ::each_queued 0
} -body {
    measure::run_jobs [list [measure::deck_job first [small_deck 1] {record_done first}] [measure::deck_job second [small_deck 2] {record_done second}]] record_each
    list [llength [lsearch -all $::finished each]] [file exists [file join $::env(SIGNOFF_DIR) fourth fourth.log]]
} -cleanup {
    file delete -force [file join [temporaryDirectory] model_jobs]
    array unset ::env SIGNOFF_*
    array set ::env $saved
} -result {4 1}

test model-dco-measured "the table counts as measured once all four ranges are read" -setup {
    set saved [expr {[info exists measure::dco] ? $measure::dco : ""}]
} -body {
    set measure::dco [dict create rows {}]
    set before [measure::dco_measured]
    foreach range {0 1 2} { dict set measure::dco rows $range {{7.0 6.8}} }
    set three [measure::dco_measured]
    dict set measure::dco rows 3 {{7.0 6.8}}
    list $before $three [measure::dco_measured]
} -cleanup {
    set measure::dco $saved
} -result {0 0 1}

# A line deck result as the worker writes it: taps 24 ps apart on line X
# and 22 ps on line Y, every arbiter 1.5 ps late.
proc lines_result {} {
    set xtaps [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} { expr {10e-12 + $k * 24e-12} }]
    set ytaps [lmap k {0 1 2 3 4 5 6 7 8 9} { expr {12e-12 + $k * 22e-12} }]
    return [dict create vctrl 0.4015 drift -8e-3 dropout_seconds 5.5 xtaps $xtaps ytaps $ytaps \
        offsets [lrepeat 84 1.5e-12] evaluations {{0.40 1e-16 200.7e-12 1e-13} {0.41 -2e-16 193.5e-12 -1e-13} {0.7 -9e-15 80e-12 -5e-11}}]
}

test model-dll-measured "the DLL counts as measured once the line decks' result is read" -setup {
    set saved $measure::lines
    set saved_env [array get ::env SIGNOFF_*]
    set folder [file join [temporaryDirectory] model_lines]
    file mkdir $folder
} -body {
    set measure::lines {}
    set before [measure::dll_measured]
    measure::write_lines [file join $folder lines_result.txt] [lines_result]
    measure::lines_measured $folder
    list $before [measure::dll_measured] [dict get $measure::lines vctrl]
} -cleanup {
    set measure::lines $saved
    file delete -force $folder
} -result {0 1 0.4015}

# DLL IN A DROPOUT
# 9 tau2 falls by 0.9 ps a mV about 0.40 V, so a drift of -2 mV in 1 us moves
# tau2 by +0.2 ps, 2e-7 seconds a second.

proc drift_conversions {} {
    return {{0.45 -3e-15 150e-12} {0.41 -1e-15 186e-12} {0.39 2e-15 204e-12} {0.30 5e-15 285e-12}}
}

test model-tau2-rate "tau2's rate from the conversions either side of the lock point" -body {
    expr {abs([measure::tau2_rate [drift_conversions] 0.40 -2e-3 1e-6] - 2e-7) < 1e-12}
} -result 1

test model-tau2-rate-order "the conversions' order does not matter" -body {
    expr {abs([measure::tau2_rate [lreverse [drift_conversions]] 0.40 -2e-3 1e-6] - 2e-7) < 1e-12}
} -result 1

test model-tau2-rate-sign "a rising control shortens tau2" -body {
    expr {[measure::tau2_rate [drift_conversions] 0.40 2e-3 1e-6] < 0}
} -result 1

test model-tau2-rate-close "evaluations closer together than 5 mV give no slope" -body {
    measure::tau2_rate {{0.4015 -1e-18 200e-12 0} {0.4016 1e-18 199.9e-12 0}} 0.40155 -2e-3 1e-6
} -returnCodes error -match glob -result "no two DLL evaluations near*"

test model-tau2-rate-length "a dropout of no length fails" -body {
    measure::tau2_rate [drift_conversions] 0.40 -2e-3 0
} -returnCodes error -result "length must be positive, not 0"

test model-tau2-rate-garbled "a garbled conversion fails" -body {
    measure::tau2_rate {{0.45 -3e-15 x} {0.39 2e-15 204e-12}} 0.40 -2e-3 1e-6
} -returnCodes error -match glob -result "*non-number 'x'*"

# The secant's last runs lie 0.1 mV apart about the lock point; the slope
# comes from the nearest and the next one 5 mV or more from it.
proc secant_evaluations {} {
    return {{0.40 1e-16 201.0e-12 0} {0.41 -7e-16 192.0e-12 0} {0.4011 1e-18 200.01e-12 0} {0.4012 -1e-18 199.95e-12 0} {0.7 -9e-15 80e-12 0}}
}

test model-delay-slope "the slope skips evaluations closer than 5 mV to the nearest" -body {
    near [measure::delay_slope [secant_evaluations] 0.40112] [expr {(192.0e-12 - 200.01e-12) / (0.41 - 0.4011)}] 1e-15
} -result 1

test model-delay-slope-order "the evaluations' order does not matter" -body {
    near [measure::delay_slope [lreverse [secant_evaluations]] 0.40112] [expr {(192.0e-12 - 200.01e-12) / (0.41 - 0.4011)}] 1e-15
} -result 1

test model-delay-slope-sign "a line that slows with the control gives a positive slope" -body {
    expr {[measure::delay_slope {{0.40 0 200e-12} {0.41 0 209e-12}} 0.402] > 0}
} -result 1

test model-delay-slope-garbled "an evaluation that is not a number fails" -body {
    measure::delay_slope {{0.40 0 x 0} {0.41 0 209e-12 0}} 0.402
} -returnCodes error -match glob -result "*non-number 'x'*"

test model-tau2-rate-dll-deck "tau2's rate from the DLL deck's evaluations, the far rail run left out" -body {
    set slope [expr {(192.0e-12 - 200.01e-12) / (0.41 - 0.4011)}]
    near [measure::tau2_rate [secant_evaluations] 0.40115 -8e-3 1e-6] [expr {$slope * -8e-3 / 9.0 / 1e-6}] 1e-12
} -result 1

# THRESHOLD LINE

proc ramp_thresholds {offset step} {
    set result {}
    for {set m 0} {$m < 84} {incr m} {
        lappend result [expr {$offset + $m * $step + ($m % 2 ? 0.1e-12 : -0.1e-12)}]
    }
    return $result
}

test model-threshold-line "step and code 0 of the least-squares line" -body {
    lassign [measure::threshold_line [ramp_thresholds 1.4e-12 2.75e-12]] step offset
    list [near $step 2.75e-12 1e-15] [near $offset 1.4e-12 0.01e-12]
} -result {1 1}

test model-threshold-line-negative "an offset below zero keeps its sign" -body {
    lassign [measure::threshold_line [ramp_thresholds -1.4e-12 2.75e-12]] step offset
    near $offset -1.4e-12 0.01e-12
} -result 1

test model-threshold-line-count "83 thresholds fail" -body {
    measure::threshold_line [lrange [ramp_thresholds 0 2.75e-12] 1 end]
} -returnCodes error -result "need 84 thresholds, got 83"

test model-threshold-line-garbled "a threshold that is not a number fails" -body {
    measure::threshold_line [lreplace [ramp_thresholds 0 2.75e-12] 5 5 x]
} -returnCodes error -match glob -result "*not a number: x"

# LINE DECK RESULT

test model-lines-round-trip "the worker's result reads back whole" -setup {
    set path [file join [temporaryDirectory] lines_result.txt]
} -body {
    measure::write_lines $path [lines_result]
    set back [measure::read_lines $path]
    list [dict get $back vctrl] [format %.4g [lindex [dict get $back xtaps] 16]] [llength [dict get $back offsets]] [llength [dict get $back evaluations]]
} -cleanup {
    file delete $path
} -result {0.4015 3.94e-10 84 3}

proc broken_lines {key value} {
    set path [file join [temporaryDirectory] lines_result.txt]
    measure::write_lines $path [dict replace [lines_result] $key $value]
    return $path
}

test model-lines-short "16 X taps fail" -body {
    measure::read_lines [broken_lines xtaps [lrange [dict get [lines_result] xtaps] 1 end]]
} -cleanup {
    file delete [file join [temporaryDirectory] lines_result.txt]
} -returnCodes error -match glob -result "*xtaps holds 16 values, not 17"

test model-lines-garbled "an offset that is not a number fails" -body {
    measure::read_lines [broken_lines offsets [lreplace [lrepeat 84 1e-12] 3 3 nan]]
} -cleanup {
    file delete [file join [temporaryDirectory] lines_result.txt]
} -returnCodes error -match glob -result "*offsets has a non-number 'nan'"

test model-lines-evaluation "an evaluation of three fields fails" -body {
    measure::read_lines [broken_lines evaluations {{0.40 0 2e-10 0} {0.41 0 2e-10}}]
} -cleanup {
    file delete [file join [temporaryDirectory] lines_result.txt]
} -returnCodes error -match glob -result "*is not {vctrl charge delay error}"

test model-lines-missing "a result without its drift fails" -setup {
    set path [file join [temporaryDirectory] lines_result.txt]
    set out [open $path w]
    foreach {key value} [dict remove [lines_result] drift] { puts $out [list $key $value] }
    close $out
} -body {
    measure::read_lines $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result "*: no drift"

test model-lines-no-file "a missing result fails" -body {
    measure::read_lines [file join [temporaryDirectory] no_such_lines.txt]
} -returnCodes error -match glob -result "no line deck result*"

test model-dropout-drift-source "the drift source ramps over the dropout and decays after it" -body {
    set set [dict create dll_dropout_ps_per_us 0.2 dll_settle_ns 60]
    set line [model::dropout_drift $set 5e-6 6e-6]
    list [regexp {time < 5e-6 \? 0 } $line] [regexp {200000 \* \(time - 5e-6\)} $line] \
        [regexp {: 0.2 \* exp\(-\(time - 6e-6\) / 1e-08\)} $line]
} -result {1 1 1}

test model-dropout-drift-settle "a dropout needs a settling time" -body {
    model::dropout_drift [dict create dll_dropout_ps_per_us 0.2 dll_settle_ns 0] 5e-6 6e-6
} -returnCodes error -match glob -result "*positive dll_settle_ns*"

test model-dropout-drift-order "a dropout that ends before it starts fails" -body {
    model::dropout_drift [dict create dll_dropout_ps_per_us 0.2 dll_settle_ns 60] 6e-6 5e-6
} -returnCodes error -match glob -result "*before it starts*"

test model-run-jobs-bad "a job that is not name, deck and callback fails" -body {
    measure::run_jobs {{lonely}}
} -returnCodes error -match glob -result "a job is {name start done ?priority?}*"

test model-queue-jobs "higher priority first, new jobs ahead of their equals" -body {
    set queue [measure::queue_jobs {} {{a x y} {b x y 2} {c x y}}]
    set queue [measure::queue_jobs $queue {{d x y} {e x y 2}}]
    lmap job $queue { lindex $job 0 }
} -result {e b d a c}

test model-queue-jobs-priority "a priority that is not an integer fails" -body {
    measure::queue_jobs {} {{a x y high}}
} -returnCodes error -result "job a: priority 'high' is not an integer"

# PHASE-DOMAIN RUN

test model-phase-step-discrete "the phase-domain loop follows the discrete loop within 5 % of the step" -setup {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) [file join [temporaryDirectory] model_phase_step]
    set ::env(SIGNOFF_VDD) 0.7
} -body {
    set set [params::read [file join $cases model_params_good.txt]]
    set lags [model::phase_step $set 57 256 16 -cycles 16]
    set discrete [model::quantized_step $set 57 256 16 16 1.0 [lindex $lags 0] 16]
    expr {[model::largest_difference $discrete $lags] < 0.05 * 30e-12 / [lindex $discrete 0]}
} -cleanup {
    remove_folder [file join [temporaryDirectory] model_phase_step]
    array unset ::env SIGNOFF_*
    array set ::env $saved
} -result 1

test model-deck-multiplier "the logic's multiplier, band and trim reach the deck, most significant bit first" -setup {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) [file join [temporaryDirectory] model_deck]
    set ::env(SIGNOFF_VDD) 0.7
} -body {
    set set [params::read [file join $cases model_params_good.txt]]
    set folder [file join $::env(SIGNOFF_DIR) multiplier]
    file mkdir $folder
    set vvp [cosim::build $folder {BAND_RESET 57 FINE_RESET 256 TRIM_RESET 21 PRESET_LOCK 1}]
    set deck [model::deck $set [dict create vvp $vvp osdi [model::compile $folder] stop 8e-9 phase0 0 \
        release 4e-9 dropout {} scale {} vectors {v(multipliercode) v(bandcode) v(trimcode)}]]
    model::run $folder multiplier $deck
    lassign [spicerun::read_table [file join $folder model.txt]] times multiplier band trim
    lmap column [list $multiplier $band $trim] { expr {round([lindex $column end])} }
} -cleanup {
    remove_folder [file join [temporaryDirectory] model_deck]
    array unset ::env SIGNOFF_*
    array set ::env $saved
} -result {256 57 21}

test model-logic-instance "the model's logic instance ends in the multiplier's ten bits" -setup {
    set folder [file join [temporaryDirectory] model_logic]
    file mkdir $folder
    close [open [file join $folder kadra_cosim.vvp] w]
} -body {
    set text [model::logic [file join $folder kadra_cosim.vvp]]
    regexp -line {^acosim \[[^]]*\] \[([^]]*)\] cosim_logic$} $text -> drivers
    list [llength $drivers] [lrange $drivers end-10 end] [regexp -all -line {^acosim_multiplier } $text]
} -cleanup {
    file delete -force $folder
} -result {44 {cosim_out_cal_fail cosim_out_multiplier9 cosim_out_multiplier8 cosim_out_multiplier7 cosim_out_multiplier6 cosim_out_multiplier5 cosim_out_multiplier4 cosim_out_multiplier3 cosim_out_multiplier2 cosim_out_multiplier1 cosim_out_multiplier0} 1}

test model-phase-step-start "the first lags sit at the placed error" -setup {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) [file join [temporaryDirectory] model_phase_step]
    set ::env(SIGNOFF_VDD) 0.7
} -body {
    set set [params::read [file join $cases model_params_good.txt]]
    set lags [model::phase_step $set 57 256 16 -cycles 12]
    set nominal [expr {(2.0 + 42 * 2.75 + 30) * 1e-12}]
    list [llength $lags] [near [lindex $lags 0] $nominal 0.1e-12] [expr {[lindex $lags end] < [lindex $lags 0] - 20e-12}]
} -cleanup {
    remove_folder [file join [temporaryDirectory] model_phase_step]
    array unset ::env SIGNOFF_*
    array set ::env $saved
} -result {12 1 1}

test model-phase-step-offset "a start 1000 ppm slow drifts 2.5 ps a cycle later over the two cycles before the first update" -setup {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) [file join [temporaryDirectory] model_phase_step]
    set ::env(SIGNOFF_VDD) 0.7
} -body {
    set set [params::read [file join $cases model_params_good.txt]]
    set slow [model::phase_step $set 57 256 16 -cycles 3 -offset_ppm -1000]
    set fast [model::phase_step $set 57 256 16 -cycles 3 -offset_ppm 1000]
    list [near [expr {[lindex $slow 1] - [lindex $slow 0]}] 2.5e-12 0.2e-12] \
        [near [expr {[lindex $slow 2] - [lindex $slow 1]}] 2.5e-12 0.2e-12] \
        [near [expr {[lindex $fast 1] - [lindex $fast 0]}] -2.5e-12 0.2e-12] \
        [near [expr {[lindex $fast 2] - [lindex $fast 1]}] -2.5e-12 0.2e-12]
} -cleanup {
    remove_folder [file join [temporaryDirectory] model_phase_step]
    array unset ::env SIGNOFF_*
    array set ::env $saved
} -result {1 1 1 1}

test model-phase-step-offset-garbled "a frequency offset that is not a number fails" -body {
    model::phase_step [params::read [file join $cases model_params_good.txt]] 57 256 16 -offset_ppm 10O
} -returnCodes error -result "bad frequency offset '10O' ppm"

cleanupTests
