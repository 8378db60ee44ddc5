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

# OUTPUTS UNDER TEST
set outputs {
    reg_rdata 16  band 7  fine 9  divn 5  trim 5  dco_en 1  dll_en 1  bypass 1
    locked 1  lost_lock 1  ref_lost 1  freq_alarm 1  cal_fail 1
}

# RANDOM INPUTS
# Drawn here from a fixed seed, so every simulator sees the same vectors.
expr {srand($seed)}
proc random_bits {width} {
    set value ""
    for {set bit 0} {$bit < $width} {incr bit} { append value [expr {int(rand() * 2)}] }
    return "${width}'b$value"
}

set cycles 24
set vectors ""
for {set cycle 0} {$cycle < $cycles} {incr cycle} {
    append vectors "        reg_addr = [random_bits 4]; reg_wdata = [random_bits 16];"
    append vectors " reg_write = [random_bits 1]; mux_state = [random_bits 1];\n"
    append vectors "        tdc_q = [random_bits 84];\n"
    append vectors "        @(posedge ref_clk);\n"
    if {$cycle == 7} {
        append vectors "        check_outputs(\"in reset\");\n"
        append vectors "        #300 rst_n = 1'b1;\n"
    }
}

set ports {}
set width 0
foreach {name bits} $outputs {
    lappend ports "        .$name ($name)"
    append declarations "    wire \[[expr {$bits - 1}]:0\] $name;\n"
    incr width $bits
}

# TESTBENCH
set bench "`timescale 1ps / 1ps

module kadra_reset_tb;

    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic \[3:0\]  reg_addr;
    logic \[15:0\] reg_wdata;
    logic        reg_write;
    logic \[83:0\] tdc_q;
    logic        mux_state;
$declarations
    kadra_ctrl ctrl (
        .ref_clk (ref_clk),
        .div_clk (div_clk),
        .rst_n (rst_n),
        .reg_addr (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_write (reg_write),
        .tdc_q (tdc_q),
        .mux_state (mux_state),
[join $ports ,\n]
    );

    always #1250 ref_clk = ~ref_clk;
    always #500 div_clk = ~div_clk;

    wire \[[expr {$width - 1}]:0\] observed = {[join [dict keys $outputs] {, }]};

    task automatic check_outputs(string when);
        for (int i = 0; i < $width; i++) begin
            if (observed\[i\] !== 1'b0 && observed\[i\] !== 1'b1)
                \$display(\"unknown %s bit %0d\", when, i);
        end
        \$display(\"checked %s %0d\", when, $width);
    endtask

    initial begin
        #100;
$vectors
        check_outputs(\"after reset\");
        \$finish;
    end

endmodule
"

set path [file join $dir kadra_reset_tb.sv]
set out [open $path w]
puts $out $bench
close $out

# RUN
set vvp [file join $dir kadra_reset_tb.vvp]
file delete $vvp
set sources [lsort [glob -directory [file join $root rtl] *.sv]]
if {[catch {exec iverilog -g2012 -o $vvp -s kadra_reset_tb $path {*}$sources 2>@1} message]} {
    error "iverilog failed: $message"
}
if {[catch {exec vvp -n $vvp 2>@1} log]} { error "vvp failed: $log" }
set out [open [file join $dir reset.log] w]
puts $out $log
close $out

# COUNT
set unknown {}
set checked 0
foreach line [split $log \n] {
    if {[regexp {^unknown (.+) bit (\d+)$} $line -> when bit]} {
        if {$bit ni $unknown} { lappend unknown $bit }
    } elseif {[regexp {^checked (.+) (\d+)$} $line -> when bits]} {
        if {$bits != $width} { error "checked $bits output bits $when, expected $width" }
        incr checked
    }
}
if {$checked != 2} { error "the reset test made $checked of its 2 checks; see [file join $dir reset.log]" }
spicerun::figure unknown_outputs [llength $unknown]
