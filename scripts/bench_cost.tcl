# Usage: tclsh scripts/bench_cost.tcl SPEC_FOLDER
# Prints, for every bench and corner under a sign-off run's spec folder
# (build/signoff/kadra/spec), the CPU minutes that the bench printed as
# bench_cpu_minutes (its own process and every child it waited for), the
# minutes it waited for a core from being queued (command.log.cmd written),
# and the wall minutes from its start (command.log created, from the file
# system's birth time) to its end (command.log last written), with the start
# in minutes from the first queued. A bench that printed no CPU figure shows
# a dash there.

if {[llength $argv] != 1 || ![file isdirectory [lindex $argv 0]]} {
    puts stderr "usage: tclsh scripts/bench_cost.tcl SPEC_FOLDER"
    exit 2
}
set rows {}
foreach command [glob -nocomplain -directory [lindex $argv 0] */*/command.log.cmd] {
    set folder [file dirname $command]
    set log [file join $folder command.log]
    if {![file exists $log]} { error "no command.log in $folder" }
    set in [open $log r]
    set text [read $in]
    close $in
    set cpu -
    regexp -line {^bench_cpu_minutes = ([0-9.]+)$} $text -> cpu
    set born [exec stat -c %W $log]
    if {![string is integer -strict $born] || $born <= 0} { error "the file system gives no creation time for $log" }
    lappend rows [list [file tail [file dirname $folder]] [file tail $folder] [file mtime $command] $born [file mtime $log] $cpu]
}
if {![llength $rows]} { error "no bench runs under [lindex $argv 0]" }
set first [tcl::mathfunc::min {*}[lmap row $rows { lindex $row 2 }]]
puts [format "%-8s %-10s %8s %8s %8s %9s" bench corner cpu_min wait_min wall_min start_min]
foreach row [lsort -index 3 -integer $rows] {
    lassign $row bench corner queued start end cpu
    puts [format "%-8s %-10s %8s %8.1f %8.1f %9.1f" $bench $corner $cpu [expr {($start - $queued) / 60.0}] \
        [expr {($end - $start) / 60.0}] [expr {($start - $first) / 60.0}]]
}
