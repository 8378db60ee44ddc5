package require json

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib spicerun.tcl]

set seed 1
if {[info exists env(SIGNOFF_SEED)] && [string is integer -strict $env(SIGNOFF_SEED)]} {
    set seed $env(SIGNOFF_SEED)
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir $env(SIGNOFF_DIR)
} else {
    set dir [file join $root build rtl reset]
}
file mkdir $dir

# The RTL folder may be given, for the tests of this script.
set rtl [file join $root rtl]
if {[llength $argv]} { set rtl [file normalize [lindex $argv 0]] }
set sources [lsort [glob -nocomplain -directory $rtl *.sv]]
if {[llength $sources] == 0} { error "no RTL in $rtl" }

# PORTS
# Taken from the elaborated design, so every output that kadra_ctrl has is
# checked, whatever its declaration looks like.
set json [file join $dir kadra_ctrl_ports.json]
file delete $json
set script "read_slang $sources; hierarchy -top kadra_ctrl; write_json $json"
if {[catch {exec yosys -q -l [file join $dir yosys.log] -p $script >& /dev/null}] || ![file exists $json]} {
    error "yosys could not elaborate kadra_ctrl; see [file join $dir yosys.log]"
}
set netlist [json::json2dict [spicerun::read_file $json]]
if {![dict exists $netlist modules kadra_ctrl ports]} { error "no ports of kadra_ctrl in $json" }

set clocks {ref_clk div_clk rst_n}
set inputs {}
set outputs {}
dict for {name port} [dict get $netlist modules kadra_ctrl ports] {
    set width [llength [dict get $port bits]]
    switch -- [dict get $port direction] {
        input  { if {$name ni $clocks} { lappend inputs $name $width } }
        output { lappend outputs $name $width }
        default { error "port $name of kadra_ctrl is neither input nor output" }
    }
}
foreach name $clocks {
    if {![dict exists [dict get $netlist modules kadra_ctrl ports] $name]} { error "kadra_ctrl has no $name" }
}
if {[llength $outputs] == 0} { error "kadra_ctrl has no outputs" }

# RANDOM INPUTS
# Drawn here from a fixed seed, so every simulator sees the same vectors.
expr {srand($seed)}
proc random_bits {width} {
    set value ""
    for {set bit 0} {$bit < $width} {incr bit} { append value [expr {int(rand() * 2)}] }
    return "${width}'b$value"
}

proc random_inputs {inputs} {
    set line "       "
    foreach {name width} $inputs { append line " $name = [random_bits $width];" }
    return "$line\n"
}

# TESTBENCH
# Two ways into reset: with both clocks running through it, and with no
# clock edge at all until after the release, as the transistor benches start.
proc testbench {inputs outputs preset clocks_in_reset} {
    set declarations ""
    set ports {}
    foreach {name width} [concat $inputs $outputs] {
        append declarations "    logic \[[expr {$width - 1}]:0\] $name;\n"
        lappend ports "        .$name ($name)"
    }
    set width 0
    foreach {name bits} $outputs { incr width $bits }

    set vectors ""
    set cycles 24
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        append vectors [random_inputs $inputs]
        append vectors "        @(posedge ref_clk);\n"
    }

    if {$clocks_in_reset} {
        set entry "        running = 1'b1;\n        #1 rst_n = 1'b0;\n"
        for {set cycle 0} {$cycle < 8} {incr cycle} {
            append entry [random_inputs $inputs]
            append entry "        @(posedge ref_clk);\n"
        }
        append entry "        check_outputs(\"in reset\");\n        #300 rst_n = 1'b1;\n"
    } else {
        set entry "        #1 rst_n = 1'b0;\n[random_inputs $inputs]"
        append entry "        #5000 check_outputs(\"in reset\");\n"
        append entry "        rst_n = 1'b1;\n        #2000 running = 1'b1;\n"
    }

    return "`timescale 1ps / 1ps

module kadra_reset_tb;

    logic ref_clk = 1'b0;
    logic div_clk = 1'b0;
    logic rst_n = 1'b1;
    logic running = 1'b0;
$declarations
    kadra_ctrl #(.PRESET_LOCK($preset)) ctrl (
        .ref_clk (ref_clk),
        .div_clk (div_clk),
        .rst_n (rst_n),
[join $ports ,\n]
    );

    always #1250 ref_clk = running && !ref_clk;
    always #500 div_clk = running && !div_clk;

    wire \[[expr {$width - 1}]:0\] observed = {[join [dict keys $outputs] {, }]};

    task automatic check_outputs(string when);
        for (int i = 0; i < $width; i++) begin
            if (observed\[i\] !== 1'b0 && observed\[i\] !== 1'b1)
                \$display(\"unknown %s bit %0d\", when, i);
        end
        \$display(\"checked %s %0d\", when, $width);
    endtask

    initial begin
$entry$vectors
        check_outputs(\"after reset\");
        \$finish;
    end

endmodule
"
}

# Name of bit INDEX of the concatenated outputs, counted from the last one.
proc bit_name {outputs index} {
    set pairs {}
    foreach {name bits} $outputs { set pairs [linsert $pairs 0 [list $name $bits]] }
    foreach pair $pairs {
        lassign $pair name bits
        if {$index < $bits} { return "$name\[$index\]" }
        incr index -$bits
    }
    error "no output bit $index"
}

# RUNS
set width 0
foreach {name bits} $outputs { incr width $bits }
set unknown {}
foreach preset {0 1} {
    foreach clocks_in_reset {1 0} {
        set run "preset${preset}_clocks$clocks_in_reset"
        set path [file join $dir kadra_reset_$run.sv]
        set out [open $path w]
        puts $out [testbench $inputs $outputs $preset $clocks_in_reset]
        close $out

        set vvp [file join $dir kadra_reset_$run.vvp]
        file delete $vvp
        if {[catch {exec iverilog -g2012 -o $vvp -s kadra_reset_tb $path {*}$sources 2>@1} message]} {
            error "iverilog failed: $message"
        }
        if {[catch {exec vvp -n $vvp 2>@1} log]} { error "vvp failed: $log" }
        set logfile [file join $dir reset_$run.log]
        set out [open $logfile w]
        puts $out $log
        close $out

        # COUNT
        set checked 0
        foreach line [split $log \n] {
            if {[regexp {^unknown (.+) bit (\d+)$} $line -> when bit]} {
                if {$bit ni $unknown} { lappend unknown $bit }
                puts "$run: [bit_name $outputs $bit] unknown $when"
            } elseif {[regexp {^checked (.+) (\d+)$} $line -> when bits]} {
                if {$bits != $width} { error "checked $bits output bits $when, expected $width" }
                incr checked
            }
        }
        if {$checked != 2} { error "the reset test $run made $checked of its 2 checks; see $logfile" }
    }
}
spicerun::figure unknown_outputs [llength $unknown]
