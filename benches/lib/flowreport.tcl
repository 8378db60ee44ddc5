# Each reader raises an error that names what is missing or unreadable, so
# that no figure ever defaults to zero.

namespace eval flowreport {}

proc flowreport::read_file {path} {
    if {![file exists $path]} { error "missing report $path" }
    set in [open $path r]
    set text [read $in]
    close $in
    return $text
}

# ROUTING DRC
# The detailed router's report (-output_drc) repeats three lines for each
# violation: "violation type: T", "srcs: ...", "bbox = ( x, y ) - ( x, y )
# on Layer L"; it is empty when the route is clean. The router's log ends
# each iteration with "[INFO DRT-0199]   Number of violations = N.", and the
# last one is the final count. Both must be present and agree.
proc flowreport::drc_count {report log} {
    set count 0
    set field 0
    set number 0
    foreach line [split $report \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        switch -- $field {
            0 {
                if {![regexp {^violation type: \S} $line]} {
                    error "DRC report line $number is not a violation type: $line"
                }
                incr count
            }
            1 {
                if {![regexp {^srcs:} $line]} { error "DRC report line $number is not srcs: $line" }
            }
            2 {
                if {![regexp {^bbox = \( *[-\d.]+, *[-\d.]+ *\) - \( *[-\d.]+, *[-\d.]+ *\) on Layer \S+} $line]} {
                    error "DRC report line $number is not a bbox: $line"
                }
            }
        }
        set field [expr {($field + 1) % 3}]
    }
    if {$field != 0} { error "DRC report ends inside a violation" }

    set counts [regexp -all -inline {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.} $log]
    if {![llength $counts]} { error "the routing log has no final violation count (DRT-0199)" }
    set logged [lindex $counts end]
    if {$logged != $count} {
        error "the DRC report lists $count violations and the routing log's last count is $logged"
    }
    return $count
}

# ANTENNA
# check_antennas prints "[INFO ANT-0002] Found N net violations." (with
# "in M nets" in some versions) and "[INFO ANT-0001] Found N pin
# violations."; the last pair in the routing log is the check whose report
# is drt_antennas.log. The report names each violating net on a line that
# starts with "Net", and is empty when there is none.
proc flowreport::antenna_count {report log} {
    set nets [regexp -all -inline {\[INFO ANT-0002\] Found (\d+) net violations} $log]
    set pins [regexp -all -inline {\[INFO ANT-0001\] Found (\d+) pin violations} $log]
    if {![llength $nets] || ![llength $pins]} {
        error "the routing log has no antenna check (ANT-0001 and ANT-0002)"
    }
    set count [lindex $nets end]
    set listed [llength [regexp -all -line -inline {^\s*Net\M} $report]]
    if {$listed != $count} {
        error "the antenna report names $listed nets and the routing log counts $count net violations"
    }
    if {$count == 0 && [lindex $pins end] != 0} {
        error "the routing log counts [lindex $pins end] antenna pin violations on no net"
    }
    return $count
}

# SECTIONS of 6_kadra_corners.rpt, written by flow/final_corners.tcl:
# "==== TITLE" lines, each followed by its body. A title may appear once.
proc flowreport::sections {text} {
    set result [dict create]
    set title ""
    set body ""
    foreach line [split $text \n] {
        if {[regexp {^==== (.+)$} $line -> next]} {
            if {$title ne ""} { dict set result $title $body }
            set title [string trim $next]
            if {[dict exists $result $title]} { error "section '$title' appears twice" }
            set body ""
        } elseif {$title ne ""} {
            append body $line \n
        }
    }
    if {$title ne ""} { dict set result $title $body }
    if {![dict exists $result end]} { error "the report has no end section; the final report step stopped early" }
    return $result
}

proc flowreport::section {sections title} {
    if {![dict exists $sections $title]} { error "the report has no section '$title'" }
    return [dict get $sections $title]
}

# Nanoseconds in one time unit of OpenSTA's report_units (" time 1ps").
proc flowreport::time_unit_ns {units} {
    if {![regexp -line {^\s*time\s+([\d.]*)\s*(fs|ps|ns|us)\s*$} $units -> scale unit]} {
        error "no time unit in the units section"
    }
    if {$scale eq ""} { set scale 1 }
    set per [dict get {fs 1e-6 ps 1e-3 ns 1.0 us 1e3} $unit]
    return [expr {$scale * $per}]
}

# The worst (least) slack of the paths in one report_checks listing, in the
# report's time unit. Every line that mentions slack must read
# "<number> slack (MET|VIOLATED)".
proc flowreport::worst_slack {body} {
    if {[string first "No paths found" $body] >= 0} { error "no path was timed" }
    set worst ""
    set number 0
    foreach line [split $body \n] {
        incr number
        if {[string first slack $line] < 0} continue
        if {![regexp {^\s*(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value state]} {
            error "unread slack line $number: [string trim $line]"
        }
        if {($value < 0) != ($state eq "VIOLATED")} {
            error "slack line $number says $state for $value"
        }
        if {$worst eq "" || $value < $worst} { set worst $value }
    }
    if {$worst eq ""} { error "no slack line" }
    return $worst
}

# Setup and hold slack in ns of each corner: a dict corner -> {setup S hold H}.
proc flowreport::corner_slacks {text corners} {
    set sections [sections $text]
    set unit [time_unit_ns [section $sections units]]
    set result [dict create]
    foreach corner $corners {
        foreach check {setup hold} {
            set body [section $sections "$check $corner"]
            if {[catch {worst_slack $body} value]} { error "section '$check $corner': $value" }
            set named [regexp -all -line -inline {^Corner: (\S+)} $body]
            if {![llength $named]} { error "section '$check $corner' names no corner" }
            foreach {- other} $named {
                if {$other ne $corner} { error "section '$check $corner' holds a path of corner $other" }
            }
            dict set result $corner $check [expr {$value * $unit}]
        }
    }
    return $result
}

# Total power in W from one report_power listing: the Total row's four
# numbers (internal, switching, leakage, total) and its share, 100 %.
proc flowreport::power_w {body} {
    set number {(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)}
    if {![regexp -line {^\s*Group\s+Internal\s+Switching\s+Leakage\s+Total} $body]} {
        error "no power table"
    }
    if {![regexp -line {^Total\s.*$} $body line]} { error "the power table has no Total row" }
    if {![regexp "^Total\\s+$number\\s+$number\\s+$number\\s+$number\\s+100\\.0%\\s*\$" $line -> internal switching leakage total]} {
        error "unread power Total row: $line"
    }
    if {abs($internal + $switching + $leakage - $total) > 0.02 * abs($total) + 1e-12} {
        error "the power Total row does not add up: $line"
    }
    return $total
}

# Cells and their area from report_cell_usage in the final report's log:
# every row of the "Cell type report" table but Total, less fill and tap
# cells. Total must match the sum of the rows.
proc flowreport::cell_usage {log} {
    set lines [split $log \n]
    set start [lsearch -regexp $lines {^Cell type report:\s+Count\s+Area\s*$}]
    if {$start < 0} { error "the final report's log has no cell type report" }
    set count 0
    set area 0.0
    set sum_count 0
    set sum_area 0.0
    set total ""
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[string trim $line] eq ""} break
        if {![regexp {^\s+(\S.*?)\s+(\d+)\s+(\d+(?:\.\d+)?)\s*$} $line -> name n a]} {
            error "unread cell type row: $line"
        }
        if {$name eq "Total"} {
            set total [list $n $a]
            break
        }
        incr sum_count $n
        set sum_area [expr {$sum_area + $a}]
        if {$name in {"Fill cell" "Tap cell"}} continue
        incr count $n
        set area [expr {$area + $a}]
    }
    if {$total eq ""} { error "the cell type report has no Total row" }
    lassign $total total_count total_area
    if {$total_count != $sum_count || abs($total_area - $sum_area) > 0.05 + 1e-4 * $total_area} {
        error "the cell type report's Total ($total_count, $total_area) is not the sum of its rows ($sum_count, $sum_area)"
    }
    if {$count == 0} { error "the cell type report counts no logic cell" }
    return [dict create cells $count area_um2 $area]
}

# Timing and power of 6_kadra_corners.rpt: a dict with, for each corner,
# {setup S hold H power_mw P}, and under "worst" the least setup and hold
# slack and the largest power over the corners. Slack in ns.
proc flowreport::timing_power {text corners} {
    set slacks [corner_slacks $text $corners]
    set sections [sections $text]
    set result [dict create]
    set worst [dict create]
    foreach corner $corners {
        set s [dict get $slacks $corner setup]
        set h [dict get $slacks $corner hold]
        set title "power $corner at 400 MHz"
        if {[catch {power_w [section $sections $title]} watts]} { error "section '$title': $watts" }
        set p [expr {1e3 * $watts}]
        dict set result $corner [dict create setup $s hold $h power_mw $p]
        if {![dict exists $worst setup] || $s < [dict get $worst setup]} { dict set worst setup $s }
        if {![dict exists $worst hold] || $h < [dict get $worst hold]} { dict set worst hold $h }
        if {![dict exists $worst power_mw] || $p > [dict get $worst power_mw]} { dict set worst power_mw $p }
    }
    dict set result worst $worst
    return $result
}
