package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build rtl cosim]
file mkdir $scratch
source [file join $root benches lib cosim.tcl]

# NODES
test cosim-output-nodes {the status nodes follow the enables, locked first} -body {
    lrange [cosim::output_nodes] end-7 end
} -result {dco_en dll_en bypass locked lost_lock ref_lost freq_alarm cal_fail}

test cosim-output-count {every output bit has a node} -body {
    llength [cosim::output_nodes]
} -result 34

test cosim-input-order {inputs start with the clocks and end with the mux state} -body {
    set nodes [cosim::input_nodes]
    list [lrange $nodes 0 3] [lindex $nodes end] [llength $nodes]
} -result {{ref div_clk rst_n q83} mux_state 88}

# PARAMETERS
test cosim-build-wide {a value wider than its parameter is refused} -body {
    cosim::build [file join $scratch wide] {WRITE1_ADDR 16}
} -returnCodes error -result {cosim parameter WRITE1_ADDR is 16, wider than its 4 bits}

test cosim-build-preset {PRESET_LOCK takes one bit} -body {
    cosim::build [file join $scratch preset] {PRESET_LOCK 2}
} -returnCodes error -result {cosim parameter PRESET_LOCK is 2, wider than its 1 bits}

test cosim-build-garbled {a value that is not a number is refused} -body {
    cosim::build [file join $scratch garbled] {WRITE2_DATA 0x1g}
} -returnCodes error -result {cosim parameter WRITE2_DATA must be a non-negative integer, not '0x1g'}

# SCRIPTED WRITES
# The wrapper is built with both writes and run in Icarus with the clocks
# starting after the reset release. Each write must reach kadra_ctrl at its
# own REF edge, once, and the registers must hold the data. The code stays 0,
# which the preset lock, locked from reset as a long lock, takes as a lost lock
# after four cycles.
test cosim-scripted-writes {two writes at REF edges 2 and 7 after release} -body {
    set vvp [file join $scratch kadra_cosim_tb.vvp]
    set files [list [file join $root tests cosim kadra_cosim_tb.sv] [file join $root benches cosim kadra_cosim.v]]
    lappend files {*}[lsort [glob -directory [file join $root rtl] *.sv]]
    exec iverilog -g2012 -o $vvp -s kadra_cosim_tb {*}$files 2>@1
    set log [exec vvp -n $vvp 2>@1]
    if {![regexp -line {^DONE$} $log]} { error "bench did not finish: $log" }
    list [regexp -all -inline -line {^write .*$} $log] [regexp -inline -line {^status .*$} $log] \
        [regexp -inline -line {^registers .*$} $log] [regexp -inline -line {^multiplier .*$} $log]
} -result {{{write 1 at edge 2 address 5 data 00c3} {write 2 at edge 7 address 4 data 1234}} {{status 01000}} {{registers 12 3}} {{multiplier 256}}}

cleanupTests
