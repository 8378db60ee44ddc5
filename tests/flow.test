package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib flowreport.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build flow_tests]

# The cases are written by hand in the formats that the flow writes:
# flow_corners*.txt as flow/final_corners.tcl's 6_kadra_corners.rpt (OpenSTA
# report_units, report_checks paths shortened, report_power), flow_route*.txt
# as the routing log 5_2_route.log, flow_drc*.txt as the router's DRC report,
# flow_antenna*.txt as check_antennas' report and flow_report_log*.txt as the
# final report step's log. None of them runs the flow.

proc case_text {name} {
    global cases
    return [flowreport::read_file [file join $cases $name]]
}

proc rounded {value} { format %.5f $value }

# TIMING AND POWER BY LIBRARY
# flow_corners.txt: setup -1084.73 ps at slow (listed after a path of
# 395.63) and 47.21 ps at fast (after 701.00); hold 41.62 at slow and
# 19.77 at fast (each listed first); power 4.25 and 6.48 mW.

test flow-timing-known {each library's worst slack in ns and its power} -body {
    set result [flowreport::timing_power [case_text flow_corners.txt] {slow fast}]
    set out {}
    foreach corner {slow fast} {
        dict with result $corner {
            lappend out $corner [rounded $setup] [rounded $hold] [format %.3f $power_mw]
        }
    }
    set out
} -result {slow -1.08473 0.04162 4.250 fast 0.04721 0.01977 6.480}

test flow-timing-worst {the worst over both: setup at slow, hold at fast, power at fast} -body {
    set worst [dict get [flowreport::timing_power [case_text flow_corners.txt] {slow fast}] worst]
    list [rounded [dict get $worst setup]] [rounded [dict get $worst hold]] [format %.3f [dict get $worst power_mw]]
} -result {-1.08473 0.01977 6.480}

test flow-timing-worst-swapped {the same values with the libraries swapped give the same worst} -body {
    set worst [dict get [flowreport::timing_power [case_text flow_corners_swapped.txt] {slow fast}] worst]
    list [rounded [dict get $worst setup]] [rounded [dict get $worst hold]] [format %.3f [dict get $worst power_mw]]
} -result {-1.08473 0.01977 6.480}

test flow-timing-swapped-corners {and each library keeps its own values} -body {
    set result [flowreport::timing_power [case_text flow_corners_swapped.txt] {slow fast}]
    list [rounded [dict get $result slow setup]] [rounded [dict get $result fast setup]] \
        [rounded [dict get $result slow hold]] [rounded [dict get $result fast hold]]
} -result {0.04721 -1.08473 0.01977 0.04162}

test flow-worst-slack-order {the least slack of a listing, whichever comes first} -body {
    set later "   12.50   slack (MET)\n  -3.25   slack (VIOLATED)\n"
    set first "  -3.25   slack (VIOLATED)\n   12.50   slack (MET)\n"
    list [flowreport::worst_slack $later] [flowreport::worst_slack $first]
} -result {-3.25 -3.25}

test flow-timing-missing-section {a library's hold section missing fails} -body {
    flowreport::timing_power [case_text flow_corners_missing.txt] {slow fast}
} -returnCodes error -result {the report has no section 'hold fast'}

test flow-timing-truncated {a report that stops before its end fails} -body {
    flowreport::timing_power [case_text flow_corners_truncated.txt] {slow fast}
} -returnCodes error -match glob -result {the report has no end section*}

test flow-timing-garbled {an unreadable slack line fails} -body {
    flowreport::timing_power [case_text flow_corners_garbled.txt] {slow fast}
} -returnCodes error -match glob -result {section 'setup fast': unread slack line * 47.2l   slack (MET)}

test flow-timing-no-paths {a library with no timed path fails} -body {
    flowreport::timing_power [case_text flow_corners_nopaths.txt] {slow fast}
} -returnCodes error -result {section 'setup fast': no path was timed}

test flow-timing-wrong-corner {a section holding another library's paths fails} -body {
    flowreport::timing_power [case_text flow_corners_wrong_corner.txt] {slow fast}
} -returnCodes error -result {section 'hold fast' holds a path of corner slow}

test flow-timing-no-total {a power table without its Total row fails} -body {
    flowreport::timing_power [case_text flow_corners_no_total.txt] {slow fast}
} -returnCodes error -result {section 'power fast at 400 MHz': the power table has no Total row}

test flow-slack-empty {a listing with no slack line fails} -body {
    flowreport::worst_slack "Startpoint: a\nEndpoint: b\n"
} -returnCodes error -result {no slack line}

test flow-slack-no-paths {OpenSTA's empty listing fails} -body {
    flowreport::worst_slack "No paths found.\n"
} -returnCodes error -result {no path was timed}

test flow-slack-state {a slack whose sign contradicts its state fails} -body {
    flowreport::worst_slack "   -1.00   slack (MET)\n"
} -returnCodes error -match glob -result {slack line 1 says MET for -1.00}

test flow-units {picoseconds and nanoseconds} -body {
    list [flowreport::time_unit_ns " time 1ps\n capacitance 1fF\n"] [flowreport::time_unit_ns " time 1ns\n"]
} -result {0.001 1.0}

test flow-units-missing {no time unit fails} -body {
    flowreport::time_unit_ns " capacitance 1fF\n"
} -returnCodes error -result {no time unit in the units section}

# VIOLATIONS

test flow-drc-clean {an empty report and a last count of 0} -body {
    flowreport::drc_count [case_text flow_drc_clean.txt] [case_text flow_route_clean.txt]
} -result 0

test flow-drc-two {two violations in the report and in the log's last count} -body {
    flowreport::drc_count [case_text flow_drc_two.txt] [case_text flow_route_two.txt]
} -result 2

test flow-drc-disagree {report and log that disagree fail} -body {
    flowreport::drc_count [case_text flow_drc_two.txt] [case_text flow_route_clean.txt]
} -returnCodes error -result {the DRC report lists 2 violations and the routing log's last count is 0}

test flow-drc-garbled {an unreadable bbox line fails} -body {
    flowreport::drc_count [case_text flow_drc_garbled.txt] [case_text flow_route_clean.txt]
} -returnCodes error -match glob -result {DRC report line 3 is not a bbox:*}

test flow-drc-no-count {a routing log without the router's count fails} -body {
    flowreport::drc_count [case_text flow_drc_clean.txt] [case_text flow_route_no_count.txt]
} -returnCodes error -result {the routing log has no final violation count (DRT-0199)}

test flow-antenna-clean {no antenna violation} -body {
    flowreport::antenna_count [case_text flow_drc_clean.txt] [case_text flow_route_clean.txt]
} -result 0

test flow-antenna-one {the last check's count, one net in the report} -body {
    flowreport::antenna_count [case_text flow_antenna_one.txt] [case_text flow_route_two.txt]
} -result 1

test flow-antenna-disagree {a report naming a net against a count of 0 fails} -body {
    flowreport::antenna_count [case_text flow_antenna_one.txt] [case_text flow_route_clean.txt]
} -returnCodes error -result {the antenna report names 1 nets and the routing log counts 0 net violations}

test flow-antenna-missing {a routing log without the antenna check fails} -body {
    flowreport::antenna_count [case_text flow_drc_clean.txt] [case_text flow_route_no_antenna.txt]
} -returnCodes error -result {the routing log has no antenna check (ANT-0001 and ANT-0002)}

test flow-missing-report {a report file that does not exist fails} -body {
    flowreport::read_file [file join $cases flow_no_such_report.txt]
} -returnCodes error -match glob -result {missing report *flow_no_such_report.txt}

# CELLS AND AREA

test flow-cells-known {cells and area but fill and tap} -body {
    set usage [flowreport::cell_usage [case_text flow_report_log.txt]]
    list [dict get $usage cells] [format %.2f [dict get $usage area_um2]]
} -result {11595 1337.55}

test flow-cells-garbled {an unreadable row fails} -body {
    flowreport::cell_usage [case_text flow_report_log_garbled.txt]
} -returnCodes error -match glob -result {unread cell type row:*Inverter*}

test flow-cells-bad-total {a Total that is not the sum of the rows fails} -body {
    flowreport::cell_usage [case_text flow_report_log_bad_total.txt]
} -returnCodes error -match glob -result {the cell type report's Total (26835, 2992.28) is not the sum*}

test flow-cells-missing {a log without the table fails} -body {
    flowreport::cell_usage [case_text flow_route_clean.txt]
} -returnCodes error -result {the final report's log has no cell type report}

# THE BENCH ON A FINISHED RUN
# A run folder built from the cases; the bench reads it with --read.

proc fake_run {name skip} {
    global cases scratch
    set dir [file join $scratch $name]
    file delete -force $dir
    set reports [file join $dir reports asap7 kadra_ctrl base]
    set logs [file join $dir logs asap7 kadra_ctrl base]
    file mkdir $reports $logs
    foreach {from to} [list \
            flow_drc_clean.txt [file join $reports 5_route_drc.rpt] \
            flow_drc_clean.txt [file join $reports drt_antennas.log] \
            flow_corners.txt [file join $reports 6_kadra_corners.rpt] \
            flow_route_clean.txt [file join $logs 5_2_route.log] \
            flow_report_log.txt [file join $logs 6_report.log]] {
        if {[file tail $to] in $skip} continue
        file copy [file join $cases $from] $to
    }
    return $dir
}

proc bench_read {dir} {
    global root
    set status [catch {exec tclsh [file join $root benches flow.tcl] --read $dir 2>@1} output]
    return [list $status $output]
}

test flow-bench-figures {the bench prints every figure from a finished run} -body {
    lassign [bench_read [fake_run complete {}]] status output
    list $status [regexp -all -inline -line {^\w+ = \S+$} $output]
} -result {0 {{violations = 0} {setup_slack_ns = -1.0847} {hold_slack_ns = 0.0198} {cells = 11595} {area_um2 = 1337.55} {power_mw = 6.480}}}

test flow-bench-missing {a missing report stops the bench with a message and no figure} -body {
    lassign [bench_read [fake_run missing 6_kadra_corners.rpt]] status output
    list $status [string match "*missing report*6_kadra_corners.rpt*" $output] \
        [regexp -all -inline -line {^\w+ = \S+$} $output]
} -result {1 1 {}}

test flow-bench-missing-log {a missing routing log stops the bench before any figure} -body {
    lassign [bench_read [fake_run missing_log 5_2_route.log]] status output
    list $status [string match "*missing report*5_2_route.log*" $output] \
        [regexp -all -inline -line {^\w+ = \S+$} $output]
} -result {1 1 {}}

cleanupTests
