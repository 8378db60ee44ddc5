# The stock 6_finish.rpt gives only the worst over both libraries, so the
# flow's final report step also runs flow/final_corners.tcl, which writes
# each library's worst paths and the power at 400 MHz into
# 6_kadra_corners.rpt on the same routed, extracted design.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib spicerun.tcl]
source [file join $root benches lib flowreport.tcl]

set run 1
if {[lindex $argv 0] eq "--read"} {
    if {[llength $argv] != 2} { error "usage: tclsh benches/flow.tcl ?--read DIR?" }
    set run 0
    set dir [file normalize [lindex $argv 1]]
} elseif {[llength $argv]} {
    error "usage: tclsh benches/flow.tcl ?--read DIR?"
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir [file normalize $env(SIGNOFF_DIR)]
} else {
    set dir [file join $root build flow]
}

if {$run} {
    if {[catch {exec tclsh [file join $root scripts flow.tcl] $dir >@ stdout 2>@ stderr} message]} {
        error "the flow failed: $message"
    }
}

set corners {slow fast}
set reports [file join $dir reports asap7 kadra_ctrl base]
set logs [file join $dir logs asap7 kadra_ctrl base]

# VIOLATIONS
set route_log [flowreport::read_file [file join $logs 5_2_route.log]]
set drc [flowreport::drc_count [flowreport::read_file [file join $reports 5_route_drc.rpt]] $route_log]
set antenna [flowreport::antenna_count [flowreport::read_file [file join $reports drt_antennas.log]] $route_log]
puts "routing DRC violations: $drc, antenna net violations: $antenna"

# TIMING AND POWER BY LIBRARY
set text [flowreport::read_file [file join $reports 6_kadra_corners.rpt]]
set timing [flowreport::timing_power $text $corners]
foreach corner $corners {
    dict with timing $corner {
        puts [format "%s library: setup slack %.4f ns, hold slack %.4f ns, power %.3f mW at 400 MHz" \
            $corner $setup $hold $power_mw]
    }
}
set worst [dict get $timing worst]

# CELLS AND AREA
set usage [flowreport::cell_usage [flowreport::read_file [file join $logs 6_report.log]]]

# RUN TIME, where the flow was run here
set times [file join $dir flow_time.txt]
if {[file exists $times] && [regexp {wall_s ([\d.]+)\s+user_s ([\d.]+)\s+sys_s ([\d.]+)} [flowreport::read_file $times] -> wall user sys]} {
    puts [format "flow run: %.1f minutes wall, %.1f CPU minutes" [expr {$wall / 60.0}] [expr {($user + $sys) / 60.0}]]
}

spicerun::figure violations [expr {$drc + $antenna}]
spicerun::figure setup_slack_ns [format %.4f [dict get $worst setup]]
spicerun::figure hold_slack_ns [format %.4f [dict get $worst hold]]
spicerun::figure cells [dict get $usage cells]
spicerun::figure area_um2 [format %.2f [dict get $usage area_um2]]
spicerun::figure power_mw [format %.3f [dict get $worst power_mw]]
