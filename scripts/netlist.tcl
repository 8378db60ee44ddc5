#!/usr/bin/env tclsh
# Usage: tclsh scripts/netlist.tcl OUTDIR ?NAME ...?

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts wireload.tcl]

proc run_xschem {schematic outdir} {
    global root
    set rc [file join $root xschem xschemrc]
    set log [file join $outdir [file rootname [file tail $schematic]].log]
    if {[catch {exec xschem --rcfile $rc -n -s -q -x -o $outdir $schematic >& $log} message]} {
        error "xschem failed on $schematic: $message (see $log)"
    }
}

proc wanted {name names} {
    return [expr {![llength $names] || $name in $names}]
}

proc main {outdir names} {
    global root env
    if {![info exists env(HOME)] || $env(HOME) eq ""} { error "HOME is not set" }

    # xschem exits 1 with no netlist when HOME has no .xschem
    file mkdir [file join $env(HOME) .xschem]
    file mkdir [file join $outdir raw]

    # SCHEMATICS FROM CELL DESCRIPTIONS
    foreach description [lsort [glob -nocomplain -directory [file join $root xschem cells] *.tcl]] {
        set cell [file rootname [file tail $description]]
        if {![wanted $cell $names]} { continue }
        exec tclsh [file join $root scripts schgen.tcl] $description [file join $root xschem $cell.sch]
    }

    # LEAF SCHEMATICS
    set leaves {}
    foreach schematic [lsort [glob -nocomplain -directory [file join $root xschem] *.sch]] {
        set cell [file rootname [file tail $schematic]]
        if {![wanted $cell $names]} { continue }
        run_xschem $schematic [file join $outdir raw]
        set raw [file join $outdir raw $cell.spice]
        if {![file exists $raw]} { error "xschem wrote no netlist for $cell" }
        wireload::add_file $raw [file join $outdir $cell.spice]
        lappend leaves $cell
    }

    # HAND-WRITTEN LEVELS
    foreach level [lsort [glob -nocomplain -directory [file join $root spice] *.spice]] {
        if {![wanted [file rootname [file tail $level]] $names]} { continue }
        wireload::add_file $level [file join $outdir [file tail $level]]
    }

}

if {[llength $argv] < 1} {
    puts stderr "usage: tclsh scripts/netlist.tcl OUTDIR ?NAME ...?"
    exit 2
}
if {[catch {main [file normalize [lindex $argv 0]] [lrange $argv 1 end]} message]} {
    puts stderr "netlist: $message"
    exit 1
}
