namespace eval cosim {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    # Parameters of the wrapper and the bits each may use
    variable widths {
        BAND_RESET 7 FINE_RESET 9 DIVN_RESET 5 TRIM_RESET 5 PRESET_LOCK 1 MULTIPLIER_RESET 10
        WRITE1_CYCLE 16 WRITE1_ADDR 4 WRITE1_DATA 16
        WRITE2_CYCLE 16 WRITE2_ADDR 4 WRITE2_DATA 16
    }
    variable parameters [dict keys $widths]
    variable resistance 2k
    # Final-gear gains at reset (reg_block) and the loop gain the gain trim sets
    variable kp_reset 82                ;# K_P in 1/32 fine LSB per code
    variable ki_reset 70                ;# K_I in 1/1024 fine LSB per code
    variable loop_gain 0.145
}

# Analog nodes in vector order, most significant bit first
proc cosim::input_nodes {} {
    set nodes {ref div_clk rst_n}
    for {set bit 83} {$bit >= 0} {incr bit -1} { lappend nodes q$bit }
    lappend nodes mux_state
    return $nodes
}

proc cosim::output_nodes {} {
    set nodes {}
    foreach {name width} {band 7 fine 9 divn 5 trim 5} {
        for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} { lappend nodes $name$bit }
    }
    return [concat $nodes {dco_en dll_en bypass} {locked lost_lock ref_lost freq_alarm cal_fail}]
}

# Compiles the wrapper and the RTL into DIR and returns the .vvp path.
proc cosim::build {dir {params {}}} {
    variable root
    variable parameters
    variable widths
    file mkdir $dir
    set vvp [file join [file normalize $dir] kadra_cosim.vvp]
    file delete $vvp

    set command [list iverilog -g2012 -o $vvp -s kadra_cosim]
    foreach {name value} $params {
        if {$name ni $parameters} { error "unknown cosim parameter $name" }
        if {![string is integer -strict $value] || $value < 0} {
            error "cosim parameter $name must be a non-negative integer, not '$value'"
        }
        if {$value >= (1 << [dict get $widths $name])} {
            error "cosim parameter $name is $value, wider than its [dict get $widths $name] bits"
        }
        lappend command -P kadra_cosim.$name=$value
    }
    lappend command [file join $root benches cosim kadra_cosim.v]
    lappend command {*}[lsort [glob -directory [file join $root rtl] *.sv]]

    if {[catch {exec {*}$command 2>@1} message]} { error "iverilog failed: $message" }
    if {![file exists $vvp]} { error "iverilog wrote no $vvp" }
    return $vvp
}

# SPICE text of the co-simulated logic between the analog nodes. Every bridge
# and the cosim model carry their own 1 ps delay, because XSPICE defaults to
# 1 ns. Outputs swing to {vdd} with 10 ps edges behind the source resistance.
proc cosim::netlist {vvp} {
    variable resistance
    if {![file exists $vvp]} { error "no compiled logic at $vvp; run cosim::build" }

    set inputs  [input_nodes]
    set outputs [output_nodes]
    set text "* KADRA CONTROL LOGIC IN ICARUS\n"

    # ngspice lowercases the model line, so the file is named relative to the
    # run folder, where ngspice starts and where the logic is compiled.
    set name [file tail $vvp]
    if {$name ne [string tolower $name]} { error "compiled logic $name must have a lower-case name" }
    append text ".model cosim_logic d_cosim simulation=\"ivlng\" sim_args=\[\"$name\"\] delay=1p\n"
    append text ".model cosim_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p\n"
    append text ".model cosim_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p\n"

    set analog  {}
    set digital {}
    foreach node $inputs {
        lappend analog $node
        lappend digital cosim_in_$node
    }
    append text "acosim_in \[[join $analog]\] \[[join $digital]\] cosim_adc\n"

    set drivers {}
    foreach node $outputs { lappend drivers cosim_out_$node }
    append text "acosim \[[join $digital]\] \[[join $drivers]\] cosim_logic\n"

    set sources {}
    foreach node $outputs { lappend sources cosim_drive_$node }
    append text "acosim_out \[[join $drivers]\] \[[join $sources]\] cosim_dac\n"
    foreach node $outputs {
        append text "rcosim_$node cosim_drive_$node $node $resistance\n"
    }
    return $text
}
