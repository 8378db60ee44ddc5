set here [file dirname [file normalize [info script]]]
source [file join $here lib spicerun.tcl]
source [file join $here lib divider.tcl]
source [file join $here lib dco.tcl]

set supply [spicerun::setting vdd]
set corner [spicerun::setting corner]
set level [expr {$supply / 2.0}]
set bits {4 3 2 1 0}

# Moduli of the sequence run, one per output cycle. The first output period
# after the operating point can be short (4 input cycles at tt and ff), so the
# first modulus only covers start-up. Each held modulus is checked on the
# period that loads it and on one held period, and 16 is held for four periods
# for the power figure. The single periods of 13, 17 and 19 are the N-1 and
# N+1 slips that edge search and TDC gain calibration apply at N = 14, 16 and
# 18, and they make the first cell divide by three.
set sequence {
    16 16
    14 14 13 14
    16 16 16 16 17 16
    18 18 19 18
    15 15 16 15 15
    16 16 15 16 16
}
set startup 1
set sequence_patterns {
    {14 14} {14 13 14} {16 16} {16 17 16} {18 18} {18 19 18}
    {15 15 16 15 15} {16 16 15 16 16}
}

# DECK
# The DCO stand-in has dco_out's duty at this corner.
proc stand_in {frequency} {
    return [dco::stand_in dco $frequency $::corner]
}

# Constant modulus behind 2 kOhm.
proc static_modulus {modulus} {
    set text ""
    foreach bit $::bits {
        set high [expr {($modulus >> $bit) & 1}]
        set value [expr {$high ? "{vdd}" : "0"}]
        append text "Vd$bit s$bit 0 $value\nRd$bit s$bit d$bit 2k\n"
    }
    return $text
}

# Modulus from a state machine that steps on every rising edge of out, as the
# divided-clock logic does, through bridges with 10 ps edges and 2 kOhm.
proc sequenced_modulus {moduli} {
    set states [llength $moduli]
    set table "* state, five modulus bits, input, next state\n"
    for {set state 0} {$state < $states} {incr state} {
        set modulus [lindex $moduli $state]
        set outputs [lmap bit $::bits { expr {(($modulus >> $bit) & 1) ? "1s" : "0s"} }]
        set next [expr {min($state + 1, $states - 1)}]
        foreach input {0 1} { append table "$state $outputs $input -> $next\n" }
    }
    set out [open [file join [spicerun::folder] moduli.txt] w]
    puts -nonewline $out $table
    close $out
    set text "Vzero zero 0 0
Aclock \[out zero\] \[clock_d zero_d\] sense
.model sense adc_bridge(in_low=$::level in_high=$::level rise_delay=1p fall_delay=1p)
Astate \[zero_d\] clock_d zero_d \[q4 q3 q2 q1 q0\] sequencer
.model sequencer d_state(clk_delay=30p reset_delay=30p state_file=\"moduli.txt\" reset_state=0)
Adrive \[q4 q3 q2 q1 q0\] \[s4 s3 s2 s1 s0\] drive
.model drive dac_bridge(out_low=0 out_high=$::supply t_rise=10p t_fall=10p)
"
    foreach bit $::bits { append text "Rd$bit s$bit d$bit 2k\n" }
    return $text
}

# The run starts from its operating point with the clock input low. The step
# is held to 2 ps or less, with the damped trapezoid that the fast corner
# needs at the 2 kOhm nodes (it stops on a too-small time step with plain
# trapezoid at 3 ps).
proc run_divider {name frequency stop modulus_text {source ""} {step ""}} {
    if {$step eq ""} { set step [expr {min(2e-12, 1.0 / $frequency / 50.0)}] }
    if {$source eq ""} { set source [stand_in $frequency] }
    set deck "divider bench $name
[spicerun::preamble divider]
Vdd vdd 0 {vdd}
Vdiv vdiv 0 {vdd}
$source
$modulus_text
Xdut dco d4 d3 d2 d1 d0 out vdiv 0 divider
* next stage: TDC input latch and logic clock buffer
Nl1 load out vdd vdd pmos_lvt nfin=4
Nl2 load out 0 0 nmos_lvt nfin=4
[join [lmap net {dco out load d4 d3 d2 d1 d0} { set net "Cwire_$net $net 0 {cwire}" }] \n]
* The shunts let the stopped TSPC nodes solve at DC.
.option method=trap xmu=0.45 rshunt=1e9
.tran 1p $stop 0 $step
.control
run
rusage time
wrdata $name.txt v(out) v(d4) v(d3) v(d2) v(d1) v(d0) i(Vdiv) v(dco)
.endc
.end
"
    spicerun::run $name $deck
    return [divider::columns [file join [spicerun::folder] $name.txt] {out d4 d3 d2 d1 d0 supply dco}]
}

# Output periods in order, each with the modulus that was loaded for it, read
# from the modulus pins at the rising edge that starts the period.
proc periods_and_moduli {data} {
    set times [dict get $data time]
    set edges [divider::crossings $times [dict get $data out] $::level rise]
    set moduli {}
    foreach edge [lrange $edges 0 end-1] {
        set bits [lmap bit $::bits { divider::value_at $times [dict get $data d$bit] $edge }]
        lappend moduli [divider::modulus $bits $::supply]
    }
    return [list $edges [divider::differences $edges] $moduli]
}

# SEQUENCE RUN AT 6.4 GHZ
set frequency 6.4e9
set unit [expr {1.0 / $frequency}]
set stop [expr {([::tcl::mathop::+ {*}$sequence] + 20) * $unit}]
set data [run_divider sequence $frequency $stop [sequenced_modulus $sequence]]
lassign [periods_and_moduli $data] edges periods moduli
lassign [dco::phases [dict get $data time] [dict get $data dco] $level 1e-9 4e-9 8] high low duty
puts "DCO stand-in at the divider input: high [format %.1f [expr {$high * 1e12}]] ps, low [format %.1f [expr {$low * 1e12}]] ps, duty [format %.2f $duty] %"
set periods [lrange $periods $startup end]
set moduli [lrange $moduli $startup end]
if {[llength $periods] < [llength $sequence] - $startup} {
    error "only [llength $periods] checked periods, the sequence has [expr {[llength $sequence] - $startup}]"
}
foreach pattern $sequence_patterns {
    if {![divider::applied $moduli $pattern]} { error "the run never applied moduli $pattern" }
}
set errors [divider::period_errors $periods $moduli $unit]
puts "sequence periods in DCO cycles: [lmap p $periods { format %.2f [expr {$p / $unit}] }]"

# POWER AT 6.4 GHZ, N = 16
# Averaged over the first four consecutive periods loaded with 16.
set index -1
for {set k 0} {$k + 4 <= [llength $moduli]} {incr k} {
    if {[lrange $moduli $k [expr {$k + 3}]] eq {16 16 16 16}} {
        set index [expr {$k + $startup}]
        break
    }
}
if {$index < 0} { error "no four periods at N = 16 for the power figure" }
set current [divider::mean [dict get $data time] [dict get $data supply] [lindex $edges $index] [lindex $edges [expr {$index + 4}]]]
set power_mw [expr {-$current * $supply * 1e3}]

# HIGHEST FREQUENCY
# Bisection between 6.4 and 30 GHz until the edge is bracketed to 0.75 GHz
# and the bracket does not hold the row's 14 GHz, at most eight tries. A try
# passes when its last three output periods after the start-up period are
# the modulus in input periods each. A failing divider stops toggling within
# two output edges. The first edge can come a modulus of input cycles into
# the run (15 at ss for N = 14), so each try runs for six output periods.
proc fmax_search {modulus} {
    set low 6.4e9
    set high 30e9
    set fmax_limit 14e9
    set fmax_resolution 0.75e9
    for {set try 0} {$try < 8 && ![divider::search_done $low $high $fmax_limit $fmax_resolution]} {incr try} {
        set frequency [expr {($low + $high) / 2.0}]
        set unit [expr {1.0 / $frequency}]
        set data [run_divider fmax${modulus}_$try $frequency [expr {(6 * $modulus + 0.3) * $unit}] [static_modulus $modulus]]
        set edges [divider::crossings [dict get $data time] [dict get $data out] $::level rise]
        set pass [divider::holds_count $edges $modulus $unit]
        puts "fmax at N = $modulus, try $try: [format %.2f [expr {$frequency / 1e9}]] GHz [expr {$pass ? "divides" : "fails"}]"
        if {$pass} { set low $frequency } else { set high $frequency }
    }
    return $low
}

# At N = 14 the first cell only ever divides by two. N = 17 makes it divide
# by three once an output period and keeps the fourth cell counting, as it
# does at N = 18, where band search takes the DCO highest.
set fmax_even_modulus 14
set fmax_odd_modulus 17
set fmax [dict create]
foreach modulus [list $fmax_even_modulus $fmax_odd_modulus] {
    dict set fmax $modulus [fmax_search $modulus]
}
set fmax_modulus [divider::slowest $fmax]

# LOWEST FREQUENCY
# The DCO itself at its slowest setting drives the divider, with the mux input
# beside it as in the macro. Leakage has the longest time to act on the TSPC
# nodes here, where band search starts. A short run gives the DCO's period,
# which sets the length of the counting run.
proc dco_source {band fine} {
    set text "Vdco_en dco_en_source 0 pwl(0 0 20p 0 30p {vdd})\nRdco_en dco_en_source dco_en 2k\n"
    set pins {}
    foreach {bus width code} [list band 7 $band fine 9 $fine] {
        for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
            set value [expr {(($code >> $bit) & 1) ? "{vdd}" : "0"}]
            append text "V$bus$bit ${bus}${bit}_source 0 $value\nR$bus$bit ${bus}${bit}_source $bus$bit 2k\n"
            lappend pins $bus$bit
        }
    }
    append text "Xdco dco_en [join $pins] dco vdd 0 dco\n"
    foreach net [concat dco_en $pins] { append text "Cwire_$net $net 0 {cwire}\n" }

    # MUX INPUT
    # The mux's dco pin drives the gates of five pull-ups of two fins and of
    # pull-downs of two, two, two, two and four fins. Inverters of those fins
    # load the DCO in place of the whole mux, whose other 72 devices would
    # only add to the cost of every time point.
    foreach {stage nfins} {1 2 2 2 3 2 4 2 5 4} {
        append text "Nmux${stage}p mux$stage dco vdd vdd pmos_lvt nfin=2\n"
        append text "Nmux${stage}n mux$stage dco 0 0 nmos_lvt nfin=$nfins\n"
        append text "Cwire_mux$stage mux$stage 0 {cwire}\n"
    }

    # The stopped ring is held in the state it settles to, as the band
    # search's operating point needs it at ff.
    append text ".ic v(Xdco.ring1)={vdd}\n"
    return $text
}

# The ring at its slowest setting still stops on a too-small time step at
# ff with 2 ps, damped or not, so that corner keeps 1 ps here.
set fmin_step [expr {$corner eq "ff" ? 1e-12 : 2e-12}]

# The first modulus covers start-up. N = 18, the longest count, is checked
# on the period that loads it and on a held one.
set fmin_sequence {16 16 18 18 14}
set fmin_startup 1
set source [dco_source 0 511]
set data [run_divider fmin_probe 1e9 3.5e-9 [static_modulus 16] $source $fmin_step]
set clock_edges [divider::crossings [dict get $data time] [dict get $data dco] $level rise]
set clock_edges [lmap edge $clock_edges { if {$edge < 1e-9} continue; set edge }]
if {[llength $clock_edges] < 3} { error "the DCO gave [llength $clock_edges] edges between 1 and 3.5 ns at band 0, fine 511" }
set fmin_period [expr {([lindex $clock_edges end] - [lindex $clock_edges 0]) / ([llength $clock_edges] - 1)}]

set stop [expr {([::tcl::mathop::+ {*}$fmin_sequence] + 20) * $fmin_period}]
set data [run_divider fmin 1e9 $stop [sequenced_modulus $fmin_sequence] $source $fmin_step]
lassign [periods_and_moduli $data] edges periods moduli
set clock_edges [divider::crossings [dict get $data time] [dict get $data dco] $level rise]
set counts [lrange [divider::cycle_counts $edges $clock_edges] $fmin_startup end]
set moduli [lrange $moduli $fmin_startup end]
foreach pattern {16 {18 18} 14} {
    if {![divider::applied $moduli $pattern]} { error "the lowest-frequency run never applied moduli $pattern" }
}
set fmin_errors [divider::period_errors $counts $moduli 1]
puts "lowest DCO frequency [format %.3f [expr {1e-9 / $fmin_period}]] GHz, DCO cycles per DIV period: $counts for moduli $moduli"

spicerun::figure div_errors $errors
spicerun::figure div_fmax_ghz [format %.2f [expr {[dict get $fmax $fmax_modulus] / 1e9}]]
spicerun::figure div_fmax_modulus $fmax_modulus
spicerun::figure div_fmax_even_ghz [format %.2f [expr {[dict get $fmax $fmax_even_modulus] / 1e9}]]
spicerun::figure div_fmax_even_modulus $fmax_even_modulus
spicerun::figure div_fmax_odd_ghz [format %.2f [expr {[dict get $fmax $fmax_odd_modulus] / 1e9}]]
spicerun::figure div_fmax_odd_modulus $fmax_odd_modulus
spicerun::figure div_power_mw [format %.4f $power_mw]
spicerun::figure fmin_ghz [format %.4f [expr {1e-9 / $fmin_period}]]
spicerun::figure fmin_errors $fmin_errors

# BENCH CPU
source [file join [file dirname [file normalize [info script]]] lib cost.tcl]
cost::report
