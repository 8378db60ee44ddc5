# Usage: tclsh scripts/flow.tcl [DIR]   (default build/flow)

set root [file normalize [file join [file dirname [info script]] ..]]
set dir [file join $root build flow]
if {[llength $argv] > 1} { error "usage: tclsh scripts/flow.tcl ?DIR?" }
if {[llength $argv]} { set dir [file normalize [lindex $argv 0]] }

if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    error "FLOW_HOME does not name OpenROAD-flow-scripts' flow folder"
}
set rtl [file join $root rtl]
if {![llength [glob -nocomplain -directory $rtl *.sv]]} { error "no RTL in $rtl" }

# A fresh run every time: the stock Makefile rebuilds only what it sees as
# older than its inputs, and a bench must not take a previous run's result.
file mkdir $dir
foreach folder {logs objects reports results} {
    file delete -force [file join $dir $folder]
}
foreach name {config.mk kadra_ctrl.sdc final_corners.tcl} {
    file copy -force [file join $root flow $name] [file join $dir $name]
}
file delete [file join $dir flow_time.txt] [file join $dir flow.log]

set log [file join $dir flow.log]
set times [file join $dir flow_time.txt]
set make [list make -C $env(FLOW_HOME) WORK_HOME=$dir DESIGN_CONFIG=[file join $dir config.mk] \
    KADRA_RTL=$rtl]
set command [list /usr/bin/time -f "wall_s %e\nuser_s %U\nsys_s %S" -o $times {*}$make]
puts "flow: [join $make { }]"
set status [catch {exec {*}$command >& $log} message]

set wall ""
set cpu ""
if {[file exists $times]} {
    set in [open $times]
    set text [read $in]
    close $in
    if {[regexp {wall_s ([\d.]+)} $text -> wall] && [regexp {user_s ([\d.]+)} $text -> user] \
            && [regexp {sys_s ([\d.]+)} $text -> sys]} {
        set cpu [expr {$user + $sys}]
        puts [format "flow: %.1f minutes wall, %.1f CPU minutes" [expr {$wall / 60.0}] [expr {$cpu / 60.0}]]
    }
}
if {$status} {
    set in [open $log]
    set lines [split [string trimright [read $in]] \n]
    close $in
    puts stderr [join [lrange $lines end-30 end] \n]
    error "the flow failed; see $log"
}
