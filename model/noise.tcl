namespace eval noise {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable nodes {ring1 ring2 ring3 vring}
    variable target_hz 6.4e9
    variable lead 0.6e-9
    variable max_step 0.5e-12
    variable window_cycles 5
    variable settle_edges 2
    variable phases_per_node 10
    variable kick_charge 0.2e-15
    variable check_scale 2.0
    variable bias_points 16
    variable noise_frequencies {1e5 1e6 1e7 1e8 1e9}
    variable flicker_reference 1e6
    variable source_ohms 2k
}

source [file join $noise::root benches lib spicerun.tcl]

# NETLIST

# Text of the bench's netlist with its .include lines followed one level deep.
proc noise::netlist_text {} {
    set path [spicerun::setting netlist]
    if {![file exists $path]} { error "no netlist $path" }
    set text [spicerun::read_file $path]
    foreach {line inner} [regexp -all -inline -line {^\.include\s+"?([^"\s]+)"?} $text] {
        if {![file exists $inner]} { error "netlist includes missing file $inner" }
        append text \n [spicerun::read_file $inner]
    }
    return $text
}

# Ports and devices of one subcircuit. A device is {name drain gate source model nfin bulk}.
proc noise::subckt {text cell} {
    regsub -all {\n\s*\+} $text " " text
    set ports {}
    set devices {}
    set inside 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {![llength $fields]} continue
        if {[lindex $fields 0] eq ".subckt"} {
            set inside [expr {[lindex $fields 1] eq [string tolower $cell]}]
            if {$inside} { set ports [lrange $fields 2 end] }
            continue
        }
        if {!$inside} continue
        if {[string match .ends* [lindex $fields 0]]} break
        if {![string match n* [lindex $fields 0]]} continue
        if {![regexp {nfin=([0-9]+)} $line -> fins]} { error "device without nfin in $cell: $line" }
        lassign $fields name drain gate source bulk model
        lappend devices [list $name $drain $gate $source $model $fins $bulk]
    }
    if {![llength $ports]} { error "no subcircuit $cell in the netlist" }
    return [list $ports $devices]
}

# Fins of pmos and nmos gates on one port of a cell, the load it puts on its driver.
proc noise::gate_fins {text cell port} {
    lassign [subckt $text $cell] ports devices
    if {[lsearch -exact $ports $port] < 0} { error "$cell has no port $port" }
    set pmos 0
    set nmos 0
    foreach device $devices {
        lassign $device name drain gate source model fins
        if {$gate ne $port} continue
        if {[string match pmos* $model]} { incr pmos $fins } else { incr nmos $fins }
    }
    if {$pmos + $nmos == 0} { error "no gate on $cell port $port" }
    return [list $pmos $nmos]
}

# WAVEFORMS

# Crossings of a threshold, linearly interpolated, in one direction (rise or fall).
proc noise::crossings {times values threshold direction} {
    if {[llength $times] != [llength $values]} { error "time and value columns differ in length" }
    if {[llength $times] < 2} { error "waveform has fewer than two points" }
    if {$direction ni {rise fall}} { error "direction must be rise or fall, not $direction" }
    set sign [expr {$direction eq "rise" ? 1.0 : -1.0}]
    set found {}
    set t0 [lindex $times 0]
    set v0 [expr {$sign * ([lindex $values 0] - $threshold)}]
    foreach t1 [lrange $times 1 end] value [lrange $values 1 end] {
        set v1 [expr {$sign * ($value - $threshold)}]
        if {$t1 < $t0} { error "time goes backwards at $t1" }
        if {$v0 < 0 && $v1 >= 0} {
            lappend found [expr {$t0 + (-$v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $found
}

proc noise::mean {values} {
    if {![llength $values]} { error "mean of no values" }
    return [expr {[tcl::mathop::+ 0.0 {*}$values] / [llength $values]}]
}

# Mean period of a run of edges, by least squares over their index.
proc noise::period {edges} {
    set count [llength $edges]
    if {$count < 3} { error "period needs at least three edges, got $count" }
    set middle [expr {($count - 1) / 2.0}]
    set average [mean $edges]
    set sum 0.0
    set norm 0.0
    for {set i 0} {$i < $count} {incr i} {
        set sum [expr {$sum + ($i - $middle) * ([lindex $edges $i] - $average)}]
        set norm [expr {$norm + ($i - $middle) ** 2}]
    }
    return [expr {$sum / $norm}]
}

# KICKS

# Kick times from the edges of the unkicked run. Window w starts at its rising
# edge, and every node gets the same number of phases, interleaved between nodes.
# Each node's second phase is kicked again at a larger charge in the very next
# window, which checks that the kicks are small enough to be linear. Earlier
# kicks move the kicked run's edges by picoseconds, so a check kept for the end
# of the run would land at another phase.
proc noise::schedule {edges period} {
    variable nodes
    variable lead
    variable window_cycles
    variable phases_per_node
    variable kick_charge
    variable check_scale
    set plan {}
    set count [llength $nodes]
    for {set p 0} {$p < $phases_per_node} {incr p} {
        for {set n 0} {$n < $count} {incr n} {
            set phase [expr {($p + double($n) / $count) / $phases_per_node}]
            lappend plan [list [lindex $nodes $n] $phase $kick_charge]
            if {$p == 1} { lappend plan [list [lindex $nodes $n] $phase [expr {$check_scale * $kick_charge}]] }
        }
    }

    set first [lsearch -sorted -real -bisect $edges $lead]
    incr first
    set kicks {}
    # Two windows without a kick lead, so the first shift has a clean reference.
    set window 2
    foreach entry $plan {
        lassign $entry node phase charge
        set index [expr {$first + $window * $window_cycles}]
        if {$index + $window_cycles >= [llength $edges]} { error "the unkicked run is too short for [llength $plan] kicks" }
        lappend kicks [list $node [expr {[lindex $edges $index] + $phase * $period}] $charge $index]
        incr window
    }
    return $kicks
}

# Trapezoidal current pulses of 0.5 ps edges and 1 ps top, one source a node.
proc noise::kick_sources {kicks} {
    variable nodes
    set text ""
    foreach node $nodes {
        set points {0 0}
        foreach kick $kicks {
            lassign $kick target centre charge
            if {$target ne $node} continue
            set current [expr {$charge / 1.5e-12}]
            foreach {offset level} [list -1e-12 0 -0.5e-12 $current 0.5e-12 $current 1e-12 0] {
                lappend points [format %.6e [expr {$centre + $offset}]] [format %.6e $level]
            }
        }
        if {[llength $points] > 2} {
            append text "Ikick_$node 0 xdco.$node pwl([join $points])\n"
        }
    }
    return $text
}

# Edge time differences, kicked less unkicked, edge by edge.
proc noise::differences {reference kicked} {
    if {[llength $kicked] < [llength $reference] - 2 || [llength $kicked] > [llength $reference] + 2} {
        error "kicked run has [llength $kicked] edges against [llength $reference] unkicked"
    }
    set result {}
    foreach t0 $reference t1 $kicked {
        if {$t0 eq "" || $t1 eq ""} break
        lappend result [expr {$t1 - $t0}]
    }
    return $result
}

# Phase shift of each kick, in seconds of edge delay: the mean edge difference
# over the settled edges after the kick less that over the same edges of the
# window before. A kick falls between edge INDEX and the next, and the two
# edges after it still carry the amplitude's recovery. Returns {shift floor} per
# kick, the floor from the scatter of the differences inside the two windows.
proc noise::shifts {differences kicks} {
    variable window_cycles
    variable settle_edges
    set skip $settle_edges
    set result {}
    foreach kick $kicks {
        set index [lindex $kick 3]
        set windows {}
        foreach start [list [expr {$index - $window_cycles}] $index] {
            set first [expr {$start + $skip + 1}]
            set last [expr {$start + $window_cycles}]
            if {$start < 0 || $last >= [llength $differences]} { error "kick at edge $index has no whole window around it" }
            lappend windows [lrange $differences $first $last]
        }
        lassign $windows before after
        if {[llength $before] < 2} { error "windows of [llength $before] edges are too short" }
        set spread 0.0
        foreach values $windows {
            set average [mean $values]
            foreach value $values { set spread [expr {$spread + ($value - $average) ** 2}] }
        }
        set degrees [expr {[llength $before] + [llength $after] - 2}]
        set floor [expr {sqrt($spread / $degrees * (1.0 / [llength $before] + 1.0 / [llength $after]))}]
        lappend result [list [expr {[mean $after] - [mean $before]}] $floor]
    }
    return $result
}

# Phase of a time within the cycle, from the last rising edge before it.
proc noise::phase_of {edges time period} {
    set index [lsearch -sorted -real -bisect $edges $time]
    if {$index < 0} { error "no rising edge before [format %.4g $time] s" }
    set phase [expr {($time - [lindex $edges $index]) / $period}]
    return [expr {$phase - floor($phase)}]
}

# Impulse sensitivity in rad/C, positive when a charge into the node advances the
# phase (edges come earlier).
proc noise::sensitivity {shift charge period} {
    if {$charge == 0} { error "kick of zero charge" }
    return [expr {-2.0 * acos(-1) * $shift / $period / $charge}]
}

# DCO DECK

proc noise::code_sources {band fine} {
    variable source_ohms
    set text ""
    set pins {}
    foreach {bus width value} [list band 7 $band fine 9 $fine] {
        for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
            set level [expr {(($value >> $bit) & 1) ? "{vdd}" : "0"}]
            append text "V$bus$bit $bus${bit}_drive 0 $level\nR$bus$bit $bus${bit}_drive $bus$bit $source_ohms\n"
            append text "Cwire_$bus$bit $bus$bit 0 {cwire}\n"
            lappend pins $bus$bit
        }
    }
    return [list $text $pins]
}

# The DCO at fixed codes with the divider and mux inputs on its output, the
# gates of both counted from their cells.
proc noise::dco_deck {title band fine tstop kicks} {
    variable max_step
    variable source_ohms
    set netlist [netlist_text]
    lassign [gate_fins $netlist div_retime [lindex [lindex [subckt $netlist div_retime] 0] 0]] pdiv ndiv
    lassign [gate_fins $netlist clkmux dco] pmux nmux
    lassign [code_sources $band $fine] sources pins
    set text "$title\n[spicerun::preamble]"
    append text "Vdd vdd 0 {vdd}\n"
    append text "Ven en_drive 0 pwl(0 0 20p 0 30p {vdd})\nRen en_drive en $source_ohms\nCwire_en en 0 {cwire}\n"
    append text $sources
    append text "Xdco en [join $pins] out vdd 0 dco\n"
    append text "Nload_p load out vdd vdd pmos_lvt nfin=[expr {$pdiv + $pmux}]\n"
    append text "Nload_n load out 0 0 nmos_lvt nfin=[expr {$ndiv + $nmux}]\n"
    append text "Cwire_out out 0 {cwire}\nCwire_load load 0 {cwire}\n"
    append text [kick_sources $kicks]
    append text ".option method=trap\n"
    append text ".tran [format %.3g $max_step] [format %.6g $tstop] 0 [format %.3g $max_step]\n"
    return $text
}

proc noise::transient {name band fine tstop kicks} {
    variable nodes
    set dir [spicerun::setting dir]
    set probes [concat v(out) [lmap node $nodes { set node v(xdco.$node) }]]
    set deck [dco_deck "DCO impulse sensitivity, $name" $band $fine $tstop $kicks]
    append deck ".control\nrun\nrusage everything\nwrdata [file join $dir $name.txt] $probes\n.endc\n.end\n"
    set log [spicerun::run $name $deck]
    set columns [spicerun::read_table [file join $dir $name.txt]]
    if {[llength $columns] != [llength $probes] + 1} { error "$name.txt has [llength $columns] columns" }
    return [list $columns [cpu_seconds $log]]
}

proc noise::cpu_seconds {log} {
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log -> seconds]} {
        error "the log has no analysis time"
    }
    return $seconds
}

# Node voltages at evenly spaced phases of a late cycle, one that ends at least
# a period before STOP.
proc noise::bias_points {columns edges period stop} {
    variable bias_points
    set times [lindex $columns 0]
    set index [lsearch -sorted -real -bisect $edges [expr {$stop - $period}]]
    if {$index < 1} { error "no whole cycle before [format %.4g $stop] s" }
    set start [lindex $edges [expr {$index - 1}]]
    set points {}
    for {set k 0} {$k < $bias_points} {incr k} {
        set phase [expr {double($k) / $bias_points}]
        set time [expr {$start + $phase * $period}]
        set row [list $phase]
        foreach column [lrange $columns 2 end] {
            lappend row [sample $times $column $time]
        }
        lappend points $row
    }
    return $points
}

proc noise::sample {times values time} {
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0 || $index >= [llength $times] - 1} { error "time [format %.4g $time] s is outside the waveform" }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {$t1 == $t0} { return $v0 }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# DEVICE NOISE

# The ring frozen at each bias point: its nodes held by sources, every device's
# drain noise current read in the source of each node. A 1 Ohm transresistance
# turns each source's current into the voltage that .noise asks for.
proc noise::device_noise {band fine points} {
    variable nodes
    variable noise_frequencies
    set dir [spicerun::setting dir]
    lassign [subckt [netlist_text] dco] ports devices
    set deck [dco_deck "DCO device noise at fixed bias" $band $fine 1e-12 {}]
    regsub {\.option method=trap\n\.tran [^\n]*\n} $deck "" deck
    regsub {Ven en_drive 0 pwl\([^)]*\)} $deck "Ven en_drive 0 {vdd}" deck
    append deck "Vnoise_in noise_in 0 dc 0 ac 1\nRnoise_in noise_in 0 1k\n"
    foreach node $nodes value [lrange [lindex $points 0] 1 end] {
        append deck "Vforce_$node xdco.$node 0 [format %.6f $value]\n"
        append deck "Hsense_$node sense_$node 0 Vforce_$node 1\n"
    }
    set vectors {}
    foreach device $devices {
        set name [lindex $device 0]
        lappend vectors onoise_n.xdco.$name onoise_n.xdco.${name}_1overf
    }
    set low [lindex $noise_frequencies 0]
    set high [lindex $noise_frequencies end]
    set decades [expr {round(log10($high / $low))}]
    if {abs(log10($high / $low) - $decades) > 1e-6 || [llength $noise_frequencies] != $decades + 1} {
        error "noise frequencies must be one a decade"
    }
    append deck ".control\n"
    set files {}
    foreach point $points {
        foreach node $nodes value [lrange $point 1 end] {
            append deck "alter vforce_$node dc = [format %.6f $value]\n"
        }
        foreach node $nodes {
            set file [file join $dir noise_[llength $files].txt]
            append deck "noise v(sense_$node) vnoise_in dec 1 $low $high 1\n"
            append deck "setplot noise1\nwrdata $file [join $vectors]\ndestroy all\n"
            lappend files [list [lindex $point 0] $node $file]
        }
    }
    append deck ".endc\n.end\n"
    foreach entry $files { file delete [lindex $entry 2] }
    set started [clock milliseconds]
    spicerun::run device_noise $deck
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    set rows {}
    foreach entry $files {
        lassign $entry phase node file
        set columns [spicerun::read_table $file]
        if {[llength $columns] != [llength $vectors] + 1} { error "$file has [llength $columns] columns" }
        if {[llength [lindex $columns 0]] != [llength $noise_frequencies]} { error "$file has the wrong frequencies" }
        foreach device $devices {total flicker} [lassign $columns frequencies] {
            lassign $device name drain gate source
            set row [spectrum $frequencies $total $flicker]
            if {[lindex $row 0] <= 0 && [lindex $row 1] <= 0} continue
            set sign [expr {$source eq $node ? -1 : 1}]
            lappend rows [list $phase $name $node $sign {*}$row]
        }
    }
    return [list $rows $seconds]
}

# White PSD, flicker PSD at the reference frequency and flicker slope, from
# amplitude densities one a decade. The white part is taken at the top decade,
# where the flicker part is smallest.
proc noise::spectrum {frequencies total flicker} {
    variable flicker_reference
    set index -1
    for {set i 0} {$i < [llength $frequencies]} {incr i} {
        if {abs([lindex $frequencies $i] / $flicker_reference - 1) < 1e-6} { set index $i }
    }
    if {$index < 1 || $index >= [llength $frequencies] - 1} { error "no decade around the flicker reference" }
    foreach value [concat $total $flicker] {
        if {$value < 0} { error "negative noise density $value" }
    }
    set white [expr {max(0.0, [lindex $total end] ** 2 - [lindex $flicker end] ** 2)}]
    set below [expr {[lindex $flicker $index-1] ** 2}]
    set above [expr {[lindex $flicker $index+1] ** 2}]
    set reference [expr {[lindex $flicker $index] ** 2}]
    if {$below > 0 && $above > 0} {
        set span [expr {log10([lindex $frequencies $index+1] / [lindex $frequencies $index-1])}]
        set slope [expr {log10($below / $above) / $span}]
    } else {
        set slope 1.0
    }
    return [list $white $reference $slope]
}

# IMPULSE SENSITIVITY

# Length of both transients: the start-up time, two windows without a kick,
# one window a kick and one after the last, with 2 % in hand for a DCO below
# the target.
proc noise::run_length {} {
    variable nodes
    variable lead
    variable window_cycles
    variable phases_per_node
    variable target_hz
    set kicks [expr {[llength $nodes] * ($phases_per_node + 1)}]
    return [expr {$lead + ($kicks + 3) * $window_cycles * 1.02 / $target_hz}]
}

# One unkicked and one kicked transient of the DCO. Returns the rows
# {node phase rad_per_coulomb charge floor_rad_per_coulomb}, the rising edges
# and period of the unkicked run, its waveforms and the CPU seconds of both.
proc noise::impulse_sensitivity {band fine} {
    variable lead
    set vdd [spicerun::setting vdd]
    set stop [run_length]

    lassign [transient unkicked $band $fine $stop {}] reference cpu_reference
    set reference_edges [crossings [lindex $reference 0] [lindex $reference 1] [expr {$vdd / 2.0}] rise]
    set late [lmap edge $reference_edges { if {$edge < $lead} continue; set edge }]
    set period [period $late]
    set schedule [schedule $reference_edges $period]

    lassign [transient kicked $band $fine $stop $schedule] kicked cpu_kicked
    set kicked_edges [crossings [lindex $kicked 0] [lindex $kicked 1] [expr {$vdd / 2.0}] rise]
    set differences [differences $reference_edges $kicked_edges]

    set rows {}
    foreach kick $schedule result [shifts $differences $schedule] {
        lassign $kick node centre charge
        lassign $result shift floor
        set phase [phase_of $kicked_edges $centre $period]
        lappend rows [list $node $phase [sensitivity $shift $charge $period] $charge \
            [expr {abs([sensitivity $floor $charge $period])}]]
    }
    return [list $rows $reference_edges $period $reference [expr {$cpu_reference + $cpu_kicked}] $stop [period_spread $late]]
}

# Cycle-to-cycle spread of the period over root 2, less its mean, which leaves
# out a steady settling of the bias and shows the time step's own scatter.
proc noise::period_spread {edges} {
    if {[llength $edges] < 4} { error "period spread needs at least four edges" }
    set steps {}
    foreach t0 [lrange $edges 0 end-2] t1 [lrange $edges 1 end-1] t2 [lrange $edges 2 end] {
        lappend steps [expr {($t2 - $t1) - ($t1 - $t0)}]
    }
    set average [mean $steps]
    set sum 0.0
    foreach step $steps { set sum [expr {$sum + ($step - $average) ** 2}] }
    return [expr {sqrt($sum / [llength $steps] / 2.0)}]
}

# PATH ESTIMATES
# The TDC lines, the divider and the output path are not simulated for noise.
# Each switching stage is taken to integrate its white drain noise S over its
# delay t onto the switching current I, sigma^2 = S t / (2 I^2), with S and I
# from .noise and the operating point at mid-rail output, and t from the stage's
# load. Stages are {fins load_fins} and follow the cells' netlists.
namespace eval noise {
    variable step_ps 2.75
    variable dco_buffer_stages {{4 6} {6 8} {8 26}}
    variable divider_stages {{2 6} {6 16} {2 2} {2 2} {2 4} {4 4}}
    variable output_stages {{2 4} {4 4} {4 2} {2 6} {6 16} {16 40} {40 load}}
    variable output_load 50e-15
}

proc noise::stage_deck {trim} {
    variable source_ohms
    set half "[expr {[spicerun::setting vdd] / 2.0}]"
    set text "Stage noise at mid-rail\n[spicerun::preamble]"
    append text "Vdd vdd 0 {vdd}\nVnoise_in noise_in 0 dc 0 ac 1\nRnoise_in noise_in 0 1k\n"

    # ONE FIN AT FULL DRIVE
    append text "Nfin_p fin_p 0 vdd vdd pmos_lvt nfin=1\nVforce_p fin_p 0 $half\n"
    append text "Nfin_n fin_n vdd 0 0 nmos_lvt nfin=1\nVforce_n fin_n 0 $half\n"
    append text "Vgate gate 0 dc $half ac 1\nNgate_p gate_out gate vdd vdd pmos_lvt nfin=1\n"
    append text "Ngate_n gate_out gate 0 0 nmos_lvt nfin=1\nVforce_gate gate_out 0 $half\n"

    # LINE X BUFFER AT THE LOCK TRIM
    foreach bit {4 3 2 1 0} {
        set level [expr {(($trim >> $bit) & 1) ? "{vdd}" : "0"}]
        append text "Vtrim$bit trim${bit}_drive 0 $level\nRtrim$bit trim${bit}_drive trim$bit $source_ohms\n"
    }
    append text "Xtrim trim4 trim3 trim2 trim1 trim0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdd 0 tdc_trimdrv\n"
    append text "Xbuffer_p vdd line_p t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdd 0 tdc_buf_x\nVforce_line_p line_p 0 $half\n"
    append text "Xbuffer_n 0 line_n t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdd 0 tdc_buf_x\nVforce_line_n line_n 0 $half\n"
    foreach name {p n line_p line_n} {
        append text "Hsense_$name sense_$name 0 Vforce_$name 1\n"
    }
    return $text
}

# Per fin current, white noise and gate capacitance, and the second inverter
# of a line X buffer, averaged over its rising and falling edges.
proc noise::stage_figures {trim} {
    if {![string is integer -strict $trim] || $trim < 0 || $trim > 31} { error "trim must be 0 to 31, not $trim" }
    set dir [spicerun::setting dir]
    set deck [stage_deck $trim]
    append deck ".control\nop\nwrdata [file join $dir stage_op.txt] i(vforce_p) i(vforce_n) i(vforce_line_p) i(vforce_line_n)\n"
    append deck "ac lin 1 1e9 1e9\nwrdata [file join $dir stage_ac.txt] imag(i(vgate))\ndestroy all\n"
    foreach name {p n line_p line_n} {
        append deck "noise v(sense_$name) vnoise_in lin 1 1e9 1e9\nsetplot noise1\n"
        append deck "wrdata [file join $dir stage_$name.txt] onoise_spectrum\ndestroy all\n"
    }
    append deck ".endc\n.end\n"
    spicerun::run stage $deck

    set currents [lmap column [lrange [spicerun::read_table [file join $dir stage_op.txt]] 1 end] {
        expr {abs([lindex $column 0])}
    }]
    foreach current $currents {
        if {$current <= 0} { error "a stage draws no current at mid-rail" }
    }
    set capacitance [expr {abs([lindex [spicerun::read_table [file join $dir stage_ac.txt]] 1 0]) / (2 * acos(-1) * 1e9)}]
    set densities {}
    foreach name {p n line_p line_n} {
        lappend densities [expr {[lindex [spicerun::read_table [file join $dir stage_$name.txt]] 1 0] ** 2}]
    }
    lassign $currents ip in lp ln
    lassign $densities sp sn slp sln
    return [dict create current [expr {($ip + $in) / 2}] density [expr {($sp + $sn) / 2}] \
        capacitance $capacitance line_current [expr {($lp + $ln) / 2}] line_density [expr {($slp + $sln) / 2}]]
}

proc noise::stage_variance {density current delay} {
    return [expr {$density * $delay / (2.0 * $current ** 2)}]
}

# Edge variance of a chain of full-drive stages.
proc noise::chain_variance {figures stages} {
    variable output_load
    set vdd [spicerun::setting vdd]
    set total 0.0
    foreach stage $stages {
        lassign $stage fins load
        set unit [dict get $figures capacitance]
        set farads [expr {$load eq "load" ? $output_load : $load * $unit}]
        set current [expr {[dict get $figures current] * $fins}]
        set delay [expr {($farads + $fins * $unit) * $vdd / (2.0 * $current)}]
        set total [expr {$total + [stage_variance [expr {[dict get $figures density] * $fins}] $current $delay]}]
    }
    return $total
}

# Conversion, DLL, divider and output edge jitter in seconds. At the lock code
# 42 a decision compares tap X10 with tap Y6. The first inverter of a buffer has
# 0.8 of the second's fins and the same delay, and a line Y buffer runs 8/9 of a
# line X buffer's delay at 9/8 of its current. The DLL passes about 1/25 of its
# detector's noise (bandwidth f_ref/50) onto line Y's six taps of nine.
proc noise::path_jitter {figures} {
    variable step_ps
    variable dco_buffer_stages
    variable divider_stages
    variable output_stages
    set delay [expr {9 * $step_ps * 1e-12 / 2}]
    set second [stage_variance [dict get $figures line_density] [dict get $figures line_current] $delay]
    set x_buffer [expr {$second * (1 + 1 / 0.8)}]
    set y_buffer [expr {$x_buffer * (8.0 / 9) ** 2}]
    set conversion [expr {12 * $x_buffer + 8 * $y_buffer}]
    set detector [expr {10 * $x_buffer + 11 * $y_buffer}]
    set dll [expr {$detector / 25.0 * (6.0 / 9) ** 2}]
    set buffer [chain_variance $figures $dco_buffer_stages]
    set divider [expr {$buffer + [chain_variance $figures $divider_stages]}]
    set output [expr {$buffer + [chain_variance $figures $output_stages]}]
    return [lmap variance [list $conversion $dll $divider $output] { expr {sqrt($variance)} }]
}

# MEASUREMENT

# Runs every simulation for the budget at the corner in a folder of its own and
# writes the budget's inputs there. Returns the path of the inputs file.
proc noise::measure {band fine {trim 16}} {
    set parent [spicerun::setting dir]
    set ::env(SIGNOFF_DIR) [file join $parent noise]
    try {
        return [measure_here $band $fine $trim]
    } finally {
        set ::env(SIGNOFF_DIR) $parent
    }
}

proc noise::measure_here {band fine trim} {
    variable flicker_reference
    set dir [spicerun::folder]
    set started [clock milliseconds]
    lassign [impulse_sensitivity $band $fine] isf edges period reference cpu stop spread
    set points [bias_points $reference $edges $period $stop]
    lassign [device_noise $band $fine $points] rows
    set figures [stage_figures $trim]
    lassign [path_jitter $figures] conversion dll divider output
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]

    set path [file join $dir noise_inputs.txt]
    set out [open $path w]
    puts $out "# written by model/noise.tcl: DCO band $band fine $fine, line X trim $trim, at [spicerun::setting corner], step [format %g $noise::max_step] s, period spread [format %.1f [expr {$spread * 1e15}]] fs rms, transients [format %.1f $cpu] CPU s, all runs [format %.1f $wall] s wall"
    puts $out "corner [spicerun::setting corner]"
    puts $out "f_dco_hz [format %.6e [expr {1.0 / $period}]]"
    puts $out "f_ref_hz 4e8"
    puts $out "flicker_reference_hz [format %g $flicker_reference]"
    puts $out "tdc_conversion_jitter_s [format %.4e $conversion]"
    puts $out "dll_jitter_s [format %.4e $dll]"
    puts $out "divider_edge_jitter_s [format %.4e $divider]"
    puts $out "output_edge_jitter_s [format %.4e $output]"
    foreach row $isf {
        lassign $row node phase value charge floor
        puts $out [format "isf %s %.5f %.6e %.3e %.3e" $node $phase $value $charge $floor]
    }
    foreach row $rows {
        lassign $row phase device node sign white flicker slope
        puts $out [format "noise %.5f %s %s %d %.6e %.6e %.4f" $phase $device $node $sign $white $flicker $slope]
    }
    close $out
    return $path
}

# BUDGET

# Runs the Python budget on an inputs file. PARAMETERS holds any of gain, zero_hz,
# delay_cycles, step_ps and fine_step_hz; the rest come from the plan, and the
# output names which.
proc noise::budget {inputs parameters {table ""}} {
    variable root
    set plan {gain 0.145 zero_hz 1.7e6 delay_cycles 2.5 step_ps 2.75 fine_step_hz 0.4e6}
    set arguments {}
    set planned {}
    dict for {key value} $plan {
        if {[dict exists $parameters $key]} {
            set value [dict get $parameters $key]
        } else {
            lappend planned $key
        }
        lappend arguments --[string map {_ -} $key] $value
    }
    foreach key [dict keys $parameters] {
        if {![dict exists $plan $key]} { error "unknown budget parameter $key" }
    }
    if {[llength $planned] == [dict size $plan]} {
        lappend arguments --origin "(all from the plan)"
    } elseif {[llength $planned]} {
        lappend arguments --origin "([join $planned {, }] from the plan, the rest from the fit)"
    } else {
        lappend arguments --origin "(all from the fit)"
    }
    if {$table ne ""} { lappend arguments --table $table }
    return [exec python3 [file join $root model noise_budget.py] $inputs {*}$arguments 2>@1]
}
