# Usage: tclsh model/loop.tcl ?BLOCK ...?
# The named blocks (dco, divider, tdc, clkmux, outbuf) run on transistors, the
# others on their behavioural models in model/.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {spicerun loopmeasure cosim kadra} {
    source [file join $root benches lib $library.tcl]
}

set blocks {dco divider tdc clkmux outbuf}
set leaf_pattern {dco {^dco} divider {^div} tdc {^(tdc|dll|bias)} clkmux {^clkmux} outbuf {^outbuf}}
set levels {divider divider tdc tdc}
set transistors $argv
foreach block $transistors {
    if {$block ni $blocks} { error "unknown block $block; blocks are $blocks" }
}

set modulus 16
set cycles 40
set lock_code 42
set dir [spicerun::folder]

# LOGIC
# Icarus runs one instance a simulation, so the ideal TDC joins the logic in
# it and drives the q nodes through the logic's own bridges.
proc build_logic {dir transistors params} {
    global root
    if {"tdc" in $transistors} { return [cosim::build $dir $params] }
    set vvp [file join $dir kadra_cosim_tdc.vvp]
    set command [list iverilog -g2012 -o $vvp -s kadra_cosim_tdc]
    foreach {name value} $params { lappend command -P kadra_cosim_tdc.$name=$value }
    lappend command [file join $root model kadra_cosim_tdc.v] [file join $root model tdc_behav.v]
    lappend command {*}[lsort [glob -directory [file join $root rtl] *.sv]]
    if {[catch {exec {*}$command 2>@1} message]} { error "iverilog failed: $message" }
    rename cosim::output_nodes cosim::logic_output_nodes
    proc cosim::output_nodes {} {
        set nodes [cosim::logic_output_nodes]
        for {set bit 83} {$bit >= 0} {incr bit -1} { lappend nodes q$bit }
        return $nodes
    }
    return $vvp
}

# INCLUDES
# The leaf netlist keeps only the leaves of the blocks on transistors.
set includes ".include [spicerun::setting header]\n"
set leaves {}
foreach line [split [spicerun::read_file [spicerun::setting netlist]] \n] {
    if {![regexp {^\.include\s+"?([^"]+)"?} $line -> path]} { continue }
    set cell [file rootname [file tail $path]]
    foreach block $transistors {
        if {[regexp [dict get $leaf_pattern $block] $cell]} {
            append includes ".include $path\n"
            lappend leaves $cell
        }
    }
}
foreach block $blocks {
    if {$block in $transistors} {
        if {[dict exists $levels $block]} {
            append includes ".include [file join $root build netlist [dict get $levels $block].spice]\n"
        }
    } else {
        append includes ".include [file join $root model ${block}_behav.spice]\n"
    }
}
append includes ".include [file join $root build netlist kadra_analog.spice]\n.option rshunt=1e9\n"
set kadra::includes $includes
if {"dco" in $transistors} {
    set kadra::ring_node $kadra::transistor_ring_node
} else {
    set kadra::ring_node phase
}


# PRESET CODES
if {"dco" in $transistors} {
    lassign [kadra::band_search 6.4 $modulus] band fine
} else {
    lassign {64 256} band fine
}
spicerun::figure preset_band $band
spicerun::figure preset_fine $fine

# DLL LOCK POINT
set initial ""
if {"tdc" in $transistors} {
    source [file join $root benches lib tdc.tcl]
    set vctrl [tdc::dll_lock_point $includes 16]
    spicerun::figure preset_vctrl_v [format %.4f $vctrl]
    set initial "v(Xana.vctrl)=$vctrl"
}

# WHOLE LOOP
if {"tdc" ni $transistors} {
    # The behavioural TDC times edges through bridges, which err by up to a step
    set kadra::max_step 0.5p
}
set vvp [build_logic $dir $transistors [list BAND_RESET $band FINE_RESET $fine DIVN_RESET $modulus TRIM_RESET 16]]

# REFERENCE PHASE
set settle 8
set tref0 [kadra::place_reference $vvp $initial $lock_code 30e-12 $settle]

set tstart [expr {$tref0 - $settle * $kadra::ref_period}]
set tstop [expr {$tref0 + $cycles * $kadra::ref_period}]
set log [spicerun::run loop [kadra::loop_deck $vvp $tstart [expr {$tref0 - 0.5e-9}] $tstop $initial]]

kadra::loop_figures [file join $dir loop.txt] $cycles $lock_code $settle
kadra::run_statistics $log
