set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib spicerun.tcl]
source [file join $root benches logic params.tcl]

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir $env(SIGNOFF_DIR)
} else {
    set dir [file join $root build logic]
}
set params [file join $root tests cases]
if {[llength $argv]} { set params [file normalize [lindex $argv 0]] }
file mkdir $dir

# PARAMETER SETS
set sets {}
foreach corner {tt ss ff} {
    set set [logicparams::read [file join $params logic_params_$corner.txt] $corner]
    puts "parameter set $corner: [dict get $set run]"
    lappend sets $set
}
set out [open [file join $dir logic_params.svh] w]
puts -nonewline $out [logicparams::include $sets]
close $out

# BUILD
set bench [file join $root benches logic]
set vvp [file join $dir kadra_logic_tb.vvp]
file delete $vvp
set sources [lsort [glob -directory [file join $root rtl] *.sv]]
set command [list iverilog -g2012 -o $vvp -s kadra_logic_tb -I $dir -I $bench \
    [file join $bench kadra_logic_tb.sv] [file join $bench macro_model.sv] {*}$sources]
if {[catch {exec {*}$command 2>@1} message]} { error "iverilog failed: $message" }

# RUN
if {[catch {exec vvp -n $vvp 2>@1} log]} { error "vvp failed: $log" }
set handle [open [file join $dir logic.log] w]
puts $handle $log
close $handle

# RESULTS
set cases 0
set failed {}
set figures [dict create]
set reported ""
foreach line [split $log \n] {
    if {[regexp {^case (\S+): (pass|fail)(.*)$} $line -> name verdict reason]} {
        incr cases
        if {$verdict eq "fail"} { lappend failed "$name:[string trimright $reason]" }
    } elseif {[regexp {^figure (\S+) = (\S+)$} $line -> name value]} {
        dict set figures $name $value
    } elseif {[regexp {^failures = (\d+)$} $line -> count]} {
        set reported $count
    }
}
if {![regexp -line {^DONE$} $log]} { error "the logic bench did not finish; see [file join $dir logic.log]" }
if {$cases == 0} { error "the logic bench reported no case" }
if {$reported ne [llength $failed]} {
    error "the logic bench counted $reported failures and printed [llength $failed]"
}
foreach name {freqmon_latency_us false_flags} {
    if {![dict exists $figures $name]} { error "the logic bench printed no $name" }
}
foreach miss $failed { puts "failed $miss" }
puts "$cases cases, [llength $failed] failed"
spicerun::figure failures [llength $failed]
foreach name {freqmon_latency_us false_flags} { spicerun::figure $name [dict get $figures $name] }
