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
# Each case group runs in a simulator of its own, WORKERS at a time, each
# in a folder of its own.
set workers 4
if {[catch {exec vvp -n $vvp +groups 2>@1} listing]} { error "vvp failed to list the case groups: $listing" }
set groups [lmap line [split $listing \n] {
    if {![regexp {^group (\S+)$} $line -> name]} continue
    set name
}]
if {![llength $groups]} { error "the logic bench listed no case group: $listing" }

proc collect {channel group output} {
    global running crashed
    puts -nonewline $output [read $channel]
    if {![eof $channel]} return
    close $output
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} { lappend crashed "$group: $message" }
    incr running -1
}

set running 0
set crashed {}
set queue $groups
while {[llength $queue] || $running} {
    while {[llength $queue] && $running < $workers} {
        set queue [lassign $queue group]
        set folder [file join $dir $group]
        file mkdir $folder
        set output [open [file join $folder logic.log] w]
        set channel [open "|[list vvp -n $vvp +cases=$group 2>@1]" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list collect $channel $group $output]
        incr running
    }
    vwait running
}
if {[llength $crashed]} { error "case groups failed to run: [join $crashed {; }]" }

set log ""
foreach group $groups {
    set path [file join $dir $group logic.log]
    if {![file exists $path]} { error "case group $group left no log" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line {^DONE$} $text]} { error "case group $group did not finish; see $path" }
    if {[llength [regexp -all -inline -line {^failures = \d+$} $text]] != 1} {
        error "case group $group did not count its failures once; see $path"
    }
    append log $text
}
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
        set reported [expr {($reported eq "" ? 0 : $reported) + $count}]
    }
}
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
