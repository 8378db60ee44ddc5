set here [file dirname [file normalize [info script]]]
source [file join $here lib spicerun.tcl]
source [file join $here lib divider.tcl]
source [file join $here lib dco.tcl]

set supply [spicerun::setting vdd]
set level [expr {$supply / 2.0}]
set dco_frequency 6.4e9
set dco_period [expr {1.0 / $dco_frequency}]
set ref_period 2.5e-9
set dwell [expr {5 * $ref_period}]
set first 5e-9

# REQUEST TIMES
# Four request phases, spread over the reference period and over the DCO period
# because the reference is exactly 16 DCO periods here.
set requests {}
for {set k 0} {$k < 4} {incr k} {
    set phase [expr {0.1 * $ref_period + $k * (0.25 * $ref_period + 0.3 * $dco_period)}]
    set start [expr {$first + 2 * $k * $dwell + $phase}]
    lappend requests [list $start [expr {$start + $dwell}]]
}
set stop [expr {$first + 8 * $dwell + $ref_period}]

set points "0 0"
foreach request $requests {
    lassign $request on off
    lappend points [expr {$on - 5e-12}] 0 [expr {$on + 5e-12}] "{vdd}" [expr {$off - 5e-12}] "{vdd}" [expr {$off + 5e-12}] 0
}

# DECK
set deck "clkmux bench
[spicerun::preamble]
Vdd vdd 0 {vdd}
Vmux vmux 0 {vdd}

* DCO stand-in at this corner's duty, off the reference grid by 37 ps
[dco::stand_in dco $dco_frequency [spicerun::setting corner] 37e-12]
* reference and bypass request
Vref rsrc 0 pulse(0 {vdd} 0 20p 20p [expr {$ref_period / 2 - 20e-12}] $ref_period)
Rref rsrc ref 2k
Vreq qsrc 0 pwl([join $points { }])
Rreq qsrc bypass 2k

Xmux dco ref bypass mout state vmux 0 clkmux
Xbuf mout clk_out vmux 0 outbuf
Cout clk_out 0 50f
* state goes to the logic through a small buffer
Nl1 sload state vdd vdd pmos_lvt nfin=1
Nl2 sload state 0 0 nmos_lvt nfin=1

[join [lmap net {dco ref bypass mout state sload} { set net "Cwire_$net $net 0 {cwire}" }] \n]

* The run starts from its operating point with both clocks low. The shunts
* let the stopped TSPC nodes solve at DC, and the reference-side latches,
* bistable with REF low, are held in their bypass-low state for it. The step
* is held to 2 ps because the fast corner stops on a too-small time step with
* 3 ps.
.ic v(Xmux.m1)={vdd} v(Xmux.m2)={vdd}
.option method=trap rshunt=1e9
.tran 1p $stop 0 2p
.control
run
rusage time
wrdata clkmux.txt v(clk_out) v(mout) v(state) i(Vmux) v(dco)
.endc
.end
"
spicerun::run clkmux $deck
set data [divider::columns [file join [spicerun::folder] clkmux.txt] {clk_out mout state supply dco}]
set times [dict get $data time]
lassign [dco::phases $times [dict get $data dco] $level 1e-9 4e-9 8] high low duty
puts "DCO stand-in at the mux input: high [format %.1f [expr {$high * 1e12}]] ps, low [format %.1f [expr {$low * 1e12}]] ps, duty [format %.2f $duty] %"


proc slice {times values from to} {
    set kept_times {}
    set kept_values {}
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            lappend kept_times $time
            lappend kept_values $value
        }
    }
    return [list $kept_times $kept_values]
}

# SHORTEST PHASE
set from [expr {[lindex $requests 0 0] - $ref_period}]
lassign [slice $times [dict get $data clk_out] $from $stop] window_times window_values
set shortest [divider::shortest_phase $window_times $window_values $level]
lassign [slice $times [dict get $data mout] $from $stop] window_times window_values
puts "mux output before the buffer: shortest phase [format %.1f [expr {[divider::shortest_phase $window_times $window_values $level] * 1e12}]] ps"

# SELECTED CLOCK AND STATE
# Checked over the last 2.5 reference periods of every dwell, which hold at
# least one whole reference period. Every CLK_OUT period there must be the
# selected clock's within 5 %, and state must agree.
set errors 0
set checks {}
foreach request $requests {
    lassign $request on off
    lappend checks [list $off ref $ref_period] [list [expr {$off + $dwell}] dco $dco_period]
}
foreach check $checks {
    lassign $check end mode period
    set end [expr {min($end, $stop) - 10e-12}]
    set begin [expr {$end - 2.5 * $ref_period}]
    lassign [slice $times [dict get $data clk_out] $begin $end] check_times check_values
    set periods [divider::differences [divider::crossings $check_times $check_values $level rise]]
    set bad [expr {![llength $periods]}]
    foreach value $periods {
        if {abs($value / $period - 1.0) > 0.05} { set bad 1 }
    }
    set state [divider::value_at $times [dict get $data state] $end]
    if {($mode eq "ref") != ($state > $level)} { set bad 1 }
    if {$bad} { puts "wrong output or state in $mode mode before [format %.2f [expr {$end * 1e9}]] ns" }
    incr errors $bad
}

# POWER IN DCO MODE
set power_end [expr {[lindex $requests 0 0] - 0.5 * $ref_period}]
set power_mw [expr {-[divider::mean $times [dict get $data supply] [expr {$power_end - $ref_period}] $power_end] * $supply * 1e3}]

spicerun::figure mux_min_phase_ps [format %.2f [expr {$shortest * 1e12}]]
spicerun::figure mux_errors $errors
spicerun::figure mux_power_mw [format %.4f $power_mw]

# BENCH CPU
source [file join [file dirname [file normalize [info script]]] lib cost.tcl]
cost::report
