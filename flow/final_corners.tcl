# POST_FINAL_REPORT_TCL of kadra_ctrl's flow. It runs inside the flow's
# final report step, on the routed design with the parasitics that the step
# extracted, after the stock reports, and writes 6_kadra_corners.rpt beside
# them: each library's worst setup and hold paths on their own (the stock
# 6_finish.rpt gives only the worst over both), and the power with both
# clocks at 400 MHz, REF's and DIV's frequency in lock. benches/flow.tcl
# reads it. The flow sources this file inside a procedure, so its names
# are global ones, written out.

set ::kadra_report $::env(REPORTS_DIR)/6_kadra_corners.rpt
set kadra_out [open $::kadra_report w]
puts $kadra_out "kadra_ctrl final timing and power by library"
close $kadra_out

proc kadra_section {title} {
    set out [open $::kadra_report a]
    puts $out "\n==== $title"
    close $out
}

kadra_section "units"
with_output_to_variable ::kadra_units { report_units }
set kadra_out [open $::kadra_report a]
puts -nonewline $kadra_out $::kadra_units
close $kadra_out

foreach ::kadra_corner $::env(CORNERS) {
    kadra_section "setup $::kadra_corner"
    report_checks -path_delay max -scenes $::kadra_corner -sort_by_slack \
        -group_path_count 10 -endpoint_path_count 1 \
        -format full_clock_expanded -fields {slew cap fanout} >> $::kadra_report
    kadra_section "hold $::kadra_corner"
    report_checks -path_delay min -scenes $::kadra_corner -sort_by_slack \
        -group_path_count 10 -endpoint_path_count 1 \
        -format full_clock_expanded -fields {slew cap fanout} >> $::kadra_report
}

# POWER AT 400 MHz
# The SDC times DIV at 1 GHz, the most that band search reaches; in lock DIV
# runs at REF's 400 MHz. Activities are OpenSTA's defaults, as in the stock
# report. Timing is not read after this point.
create_clock -name div_clk -period 2500 [get_ports div_clk]
set_propagated_clock [all_clocks]
foreach ::kadra_corner $::env(CORNERS) {
    kadra_section "power $::kadra_corner at 400 MHz"
    report_power -corner $::kadra_corner >> $::kadra_report
}

kadra_section "end"
