#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
# Usage: tclsh scripts/plots.tcl ?RUN_FOLDER RUN_NAME?
set run [file join $root build signoff kadra.sim.loop spec loop tt]
set name "signoff sim, bench loop, tt"
if {[llength $argv] == 2} {
    lassign $argv run name
} elseif {[llength $argv]} {
    puts stderr "usage: tclsh scripts/plots.tcl ?RUN_FOLDER RUN_NAME?"
    exit 2
}
set wavefile [file join $run loop.txt]
set header [file join $run header.spice]
set target [file join $root doc lock_tt.png]
set title "Lock transient ($name, schematic transistors, filter co-simulated)"

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

if {![file exists $wavefile]} {
    fail "missing $wavefile, which `signoff sim signoff/kadra.toml loop --corner tt` writes"
}

# Supply of the run itself, so the crossing level follows the corner
if {[catch {open $header r} channel]} { fail $channel }
set text [read $channel]
close $channel
if {![regexp -line {^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$} $text -> vdd]} {
    fail "no .param vdd in $header"
}

file mkdir [file dirname $target]
if {[catch {exec python3 [file join $root scripts plot_lock.py] $wavefile $target \
        --title $title --vdd $vdd >@ stdout 2>@ stderr}]} {
    fail "plot_lock.py failed on $wavefile"
}
puts "wrote $target"
