package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build rtl reset_tests]

# Runs the reset test on the RTL of one case folder in its own scratch folder
# and returns its exit status and output.
proc reset_case {name} {
    global root scratch env
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) [file join $scratch $name]
    set status [catch {exec tclsh [file join $root benches reset.tcl] [file join $root tests cases $name]} output]
    unset env(SIGNOFF_DIR)
    array set env $saved
    return [list $status $output]
}

test reset-counts-unknown {three bits without reset are counted, once over four runs} -body {
    lassign [reset_case reset_unknown] status output
    list $status [lindex [split $output \n] end]
} -result {0 {unknown_outputs = 3}}

test reset-names-bits {the unknown bits are named by output} -body {
    lassign [reset_case reset_unknown] status output
    lsort -unique [regexp -all -inline {wobble\[\d\]} $output]
} -result {{wobble[0]} {wobble[1]} {wobble[2]}}

test reset-needs-reset {RTL without rst_n fails} -body {
    lassign [reset_case reset_no_reset] status output
    list $status [string match "*kadra_ctrl has no rst_n*" $output]
} -result {1 1}

test reset-missing-rtl {a folder without RTL fails} -body {
    lassign [reset_case no_such_folder] status output
    list $status [string match "*no RTL in*" $output]
} -result {1 1}

cleanupTests
