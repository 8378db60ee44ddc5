# Usage: tclsh benches/lib/dll_point.tcl TRIM
# Prints the DLL's lock point at line X trim TRIM, searched in $SIGNOFF_DIR.
set here [file dirname [file normalize [info script]]]
source [file join $here spicerun.tcl]
source [file join $here tdc.tcl]

if {[llength $argv] != 1 || ![string is integer -strict [lindex $argv 0]]} {
    puts stderr "usage: tclsh dll_point.tcl TRIM"
    exit 2
}
spicerun::folder
puts [tdc::dll_lock_point [spicerun::preamble tdc] [lindex $argv 0]]
