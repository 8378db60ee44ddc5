# Usage: tclsh scripts/rtl.tcl OUTDIR
set root [file normalize [file join [file dirname [info script]] ..]]
set outdir [file normalize [lindex $argv 0]]
file mkdir $outdir
set sources [lsort [glob -directory [file join $root rtl] *.sv]]

# ICARUS
if {[catch {exec iverilog -g2012 -s kadra_ctrl -o [file join $outdir kadra_ctrl.vvp] {*}$sources} message]} {
    puts stderr "rtl: iverilog failed\n$message"
    exit 1
}

# YOSYS READ
set log [file join $outdir yosys_read.log]
if {[catch {exec yosys -q -l $log -p "read_slang $sources; hierarchy -check -top kadra_ctrl" >& /dev/null} message]} {
    puts stderr "rtl: yosys could not read the RTL (see $log)"
    exit 1
}
