#!/usr/bin/env tclsh
# Usage: tclsh scripts/dco_noise_check.tcl ?CORNER?

namespace eval noisecheck {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable lead 0.6e-9
    variable max_step 1e-12
    variable reference_cycles 200
    variable noisy_cycles 400
    variable sample_time 2e-12          ;# trrandom hold time, sets the noise bandwidth
    variable seed 11
    variable bias_points 64
    variable density_frequency 1e9
    variable offset_hz 10e6
    variable lengths {1 2 4 8 16 32}
    variable merge_radians 1e-3
    variable device_point_seconds 32e-6 ;# planning figure for the run estimate
}
source [file join $noisecheck::root model noise.tcl]
source [file join $noisecheck::root benches lib presets.tcl]

# CORNER AND CELLS

# Fields of one [[corner]] table of a limits file: process, vdd, temp and the
# params table as a flat list.
proc noisecheck::corner_entry {text name} {
    set found {}
    foreach block [lrange [split [string map {"\[\[corner\]\]" \x01} $text] \x01] 1 end] {
        regsub {\n\s*\[.*$} $block "" block
        set entry {}
        foreach line [split $block \n] {
            regsub {#.*$} $line "" line
            if {![regexp {^\s*(\w+)\s*=\s*(.+?)\s*$} $line -> key value]} continue
            if {$key eq "params"} {
                if {![regexp {^\{(.*)\}$} $value -> inner]} { error "corner params are not an inline table: $value" }
                set params {}
                foreach pair [split $inner ,] {
                    if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $pair -> param number]} { error "cannot read corner param '$pair'" }
                    lappend params $param $number
                }
                dict set entry params $params
            } else {
                dict set entry $key [string trim $value \"]
            }
        }
        if {[dict exists $entry name] && [dict get $entry name] eq $name} {
            if {[llength $found]} { error "corner $name is defined twice" }
            set found $entry
        }
    }
    if {![llength $found]} { error "no corner $name in the limits file" }
    foreach key {process vdd temp} {
        if {![dict exists $found $key]} { error "corner $name has no $key" }
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $found $key]]} { error "corner $name: $key is not a number" }
    }
    if {![dict exists $found params]} { dict set found params {} }
    return $found
}

# Corner header as the sign-off tool writes it for a command bench.
proc noisecheck::header_text {name entry pdk_root} {
    set text "* $name\n"
    append text ".include $pdk_root/asap7/models/ngspice/7nm_[string toupper [dict get $entry process]].pm\n"
    append text ".option seed=1 \n.temp [dict get $entry temp]\n.param vdd=[dict get $entry vdd]\n"
    foreach {param value} [dict get $entry params] {
        append text ".param $param=$value\n"
    }
    return $text
}

# The library's cells from the configuration's [library] table.
proc noisecheck::library_cells {text} {
    if {![regexp -line {^\s*cells\s*=\s*\[([^\]]*)\]} $text -> inner]} { error "the configuration lists no library cells" }
    set cells [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $inner]
    if {![llength $cells]} { error "the configuration's cell list is empty" }
    return $cells
}

# Sets up the run folder as the sign-off tool would for a command bench.
proc noisecheck::prepare {corner} {
    variable root
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set dir [file join $root build noise_check $corner]
    file mkdir $dir
    set entry [corner_entry [spicerun::read_file [file join $root signoff kadra.limits.toml]] $corner]
    set header [file join $dir header.spice]
    set out [open $header w]
    puts -nonewline $out [header_text $corner $entry $::env(PDK_ROOT)]
    close $out

    set cells [library_cells [spicerun::read_file [file join $root signoff kadra.toml]]]
    set text "* The cells of bench model\n"
    foreach cell $cells {
        set path [file join $root build netlist $cell.spice]
        if {![file exists $path]} { error "no netlist $path; run make netlist" }
        append text [spicerun::read_file $path]
    }
    set netlist [file join $dir cells.spice]
    set out [open $netlist w]
    puts -nonewline $out $text
    close $out

    array set ::env [list SIGNOFF_CORNER $corner SIGNOFF_PROCESS [dict get $entry process] \
        SIGNOFF_VDD [dict get $entry vdd] SIGNOFF_TEMP [dict get $entry temp] SIGNOFF_SEED "" \
        SIGNOFF_DIR $dir SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist]
    foreach {param value} [dict get $entry params] {
        set ::env(SIGNOFF_[string toupper $param]) $value
    }
    return $dir
}

# DEVICES

# Top-level name of each net of the instance: ports through the instance line,
# inner nets with the instance prefix, and ground as 0.
proc noisecheck::net_map {ports connections instance nets} {
    if {[llength $ports] != [llength $connections]} {
        error "instance $instance has [llength $connections] connections for [llength $ports] ports"
    }
    set map {}
    foreach net $nets {
        set index [lsearch -exact $ports $net]
        set top [expr {$index >= 0 ? [lindex $connections $index] : "$instance.$net"}]
        if {$top in {0 gnd}} { set top 0 }
        dict set map $net $top
    }
    return $map
}

# RING PHASE

# Angle of the three ring nodes seen as a three-phase set, in radians.
proc noisecheck::theta {first second third} {
    set x [expr {$first - ($second + $third) / 2.0}]
    set y [expr {sqrt(3) / 2.0 * ($second - $third)}]
    if {$x == 0 && $y == 0} { error "ring nodes are equal, so the ring has no phase" }
    return [expr {atan2($y, $x)}]
}

# The same angle as an ngspice expression.
proc noisecheck::theta_expression {first second third} {
    set x "(v($first)-(v($second)+v($third))/2)"
    set y "(0.8660254037844386*(v($second)-v($third)))"
    set pi 3.141592653589793
    return "($x > 0 ? atan($y/$x) : ($y >= 0 ? atan($y/($x-1e-30))+$pi : atan($y/($x-1e-30))-$pi))"
}

# Unwrapped angles. Fails unless they turn one way only, because the envelope
# table needs one density at each angle.
proc noisecheck::unwrap {angles} {
    set pi [expr {acos(-1)}]
    set result [list [lindex $angles 0]]
    set offset 0.0
    set last [lindex $angles 0]
    set direction 0
    foreach angle [lrange $angles 1 end] {
        set step [expr {$angle - $last}]
        if {$step > $pi} { set offset [expr {$offset - 2 * $pi}] }
        if {$step < -$pi} { set offset [expr {$offset + 2 * $pi}] }
        set value [expr {$angle + $offset}]
        set change [expr {$value - [lindex $result end]}]
        if {abs($change) > 1e-9} {
            set sign [expr {$change > 0 ? 1 : -1}]
            if {$direction == 0} { set direction $sign }
            if {$sign != $direction && abs($change) > 1e-3} {
                error "the ring's phase angle turns back by [format %.4f [expr {abs($change)}]] rad"
            }
        }
        lappend result $value
        set last $angle
    }
    return $result
}

# Table of {angle value} pairs over one turn, from -pi to pi, for ngspice's
# pwl(). Points within MERGE radians are averaged, and both ends are
# interpolated across the wrap so that the table is periodic.
proc noisecheck::angle_table {angles values merge} {
    if {[llength $angles] != [llength $values] || [llength $angles] < 3} { error "angle table needs three or more pairs" }
    set pi [expr {acos(-1)}]
    set pairs {}
    foreach angle $angles value $values {
        set wrapped [expr {$angle - 2 * $pi * floor(($angle + $pi) / (2 * $pi))}]
        lappend pairs [list $wrapped $value]
    }
    set pairs [lsort -real -index 0 $pairs]
    set merged {}
    set group {}
    foreach pair $pairs {
        if {[llength $group] && [lindex $pair 0] - [lindex $group 0 0] > $merge} {
            lappend merged [group_mean $group]
            set group {}
        }
        lappend group $pair
    }
    lappend merged [group_mean $group]
    if {[llength $merged] < 2} { error "every point of the angle table lies at one angle" }
    lassign [lindex $merged end] high high_value
    lassign [lindex $merged 0] low low_value
    set gap [expr {$low + 2 * $pi - $high}]
    set edge [expr {$gap > 0 ? $low_value + ($high_value - $low_value) * ($low + $pi) / $gap : $low_value}]
    set table [list [list [expr {-$pi}] $edge]]
    foreach pair $merged {
        if {[lindex $pair 0] > -$pi && [lindex $pair 0] < $pi} { lappend table $pair }
    }
    lappend table [list $pi $edge]
    return $table
}

proc noisecheck::group_mean {group} {
    set angle 0.0
    set value 0.0
    foreach pair $group {
        set angle [expr {$angle + [lindex $pair 0]}]
        set value [expr {$value + [lindex $pair 1]}]
    }
    return [list [expr {$angle / [llength $group]}] [expr {$value / [llength $group]}]]
}

# EDGES AND JITTER

proc noisecheck::deviation {values} {
    if {[llength $values] < 2} { error "spread of fewer than two values" }
    set average [noise::mean $values]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $average) ** 2}] }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# Spread of the time taken by LENGTH periods, over every start edge.
proc noisecheck::accumulated {edges length} {
    if {$length < 1 || [llength $edges] < $length + 3} { error "too few edges for $length periods" }
    set spans {}
    foreach t0 [lrange $edges 0 end-$length] t1 [lrange $edges $length end] {
        lappend spans [expr {$t1 - $t0}]
    }
    return [deviation $spans]
}

# Period jitter figures of a run of edges: mean period, spread of the periods,
# and the cycle-to-cycle spread over root 2.
proc noisecheck::period_figures {edges} {
    if {[llength $edges] < 4} { error "period figures need at least four edges" }
    set periods {}
    foreach t0 [lrange $edges 0 end-1] t1 [lrange $edges 1 end] { lappend periods [expr {$t1 - $t0}] }
    set steps {}
    foreach p0 [lrange $periods 0 end-1] p1 [lrange $periods 1 end] { lappend steps [expr {$p1 - $p0}] }
    return [list [noise::mean $periods] [deviation $periods] [expr {[deviation $steps] / sqrt(2)}]]
}

# Spread left after the noiseless run's own, in quadrature.
proc noisecheck::above_floor {noisy floor} {
    if {$noisy < $floor} { error "the noisy spread [format %.3g $noisy] s lies below the noiseless floor [format %.3g $floor] s" }
    return [expr {sqrt($noisy ** 2 - $floor ** 2)}]
}

# White FM: sigma_T^2 = L(df) df^2 / f0^3, with L in dBc/Hz.
proc noisecheck::implied_jitter {dbc offset frequency} {
    return [expr {sqrt(10 ** ($dbc / 10.0) * $offset ** 2 / $frequency ** 3)}]
}

proc noisecheck::equivalent_dbc {jitter offset frequency} {
    if {$jitter <= 0} { error "jitter must be positive" }
    return [expr {10 * log10($jitter ** 2 * $frequency ** 3 / $offset ** 2)}]
}

proc noisecheck::figure_of_merit {dbc offset frequency milliwatts} {
    return [expr {$dbc - 20 * log10($frequency / $offset) + 10 * log10($milliwatts)}]
}

# White density from the total and flicker amplitude densities.
proc noisecheck::white_density {total flicker} {
    if {$total < 0 || $flicker < 0} { error "negative noise density" }
    return [expr {max(0.0, $total ** 2 - $flicker ** 2)}]
}

# Run length in device points and CPU seconds at the planning figure.
proc noisecheck::estimate {devices points} {
    variable device_point_seconds
    return [expr {$devices * $points * $device_point_seconds}]
}

# SIMULATION

proc noisecheck::run_figures {log} {
    foreach {key pattern} {
        cpu {Total analysis time \(seconds\) = ([0-9.eE+-]+)}
        points {Transient timepoints = ([0-9]+)}
    } {
        if {![regexp $pattern $log -> value]} { error "the log has no $key" }
        set found($key) $value
    }
    return [list $found(cpu) $found(points)]
}

# The DCO deck of the noise budget, so both see the same codes, loads and step.
proc noisecheck::base_deck {title band fine stop} {
    variable max_step
    set noise::max_step $max_step
    return [noise::dco_deck $title $band $fine $stop {}]
}

# Top-level names of the DCO's nets in the deck, from its instance line.
proc noisecheck::deck_nets {deck ports devices} {
    if {![regexp -line {^Xdco\s+(.*)\s+dco\s*$} $deck -> connections]} { error "the deck has no Xdco line" }
    set nets {}
    foreach device $devices {
        foreach net [concat [lrange $device 1 3] [lindex $device 6]] { if {$net ni $nets} { lappend nets $net } }
    }
    return [net_map $ports [regexp -all -inline {\S+} $connections] xdco $nets]
}

proc noisecheck::probe {net} {
    return [expr {$net eq "0" ? "" : "v($net)"}]
}

proc noisecheck::reference_run {band fine} {
    variable lead
    variable reference_cycles
    set dir [spicerun::setting dir]
    lassign [noise::subckt [noise::netlist_text] dco] ports devices
    set stop [expr {$lead + ($reference_cycles + 2) / 6.4e9}]
    set deck [base_deck "DCO noiseless reference" $band $fine $stop]
    set map [deck_nets $deck $ports $devices]
    set nets [lsort -unique [lmap top [dict values $map] { if {$top eq "0"} continue; set top }]]
    set probes [concat i(vdd) [lmap net $nets { probe $net }]]
    append deck ".control\nrun\nrusage everything\nwrdata [file join $dir reference.txt] $probes\n.endc\n.end\n"
    set log [spicerun::run reference $deck]
    set columns [spicerun::read_table [file join $dir reference.txt]]
    if {[llength $columns] != [llength $probes] + 1} { error "reference.txt has [llength $columns] columns" }
    set waves [dict create time [lindex $columns 0] supply [lindex $columns 1]]
    foreach net $nets column [lrange $columns 2 end] { dict set waves $net $column }
    return [list $waves $map $devices [run_figures $log]]
}

# Rising edges after the start-up interval on one net, at the middle of its
# swing over the last half of the noiseless run.
proc noisecheck::threshold {waves net} {
    set times [dict get $waves time]
    set values [dict get $waves $net]
    set half [lsearch -sorted -real -bisect $times [expr {[lindex $times end] / 2}]]
    set late [lrange $values $half end]
    return [expr {([tcl::mathfunc::max {*}$late] + [tcl::mathfunc::min {*}$late]) / 2.0}]
}

proc noisecheck::edges {times values threshold} {
    variable lead
    return [lmap edge [noise::crossings $times $values $threshold rise] { if {$edge < $lead} continue; set edge }]
}

# Net voltages and ring angle at evenly spaced phases of the last whole cycle
# of the reference, with the angle checked to turn one way over that cycle.
proc noisecheck::bias_samples {waves edges period} {
    variable bias_points
    set times [dict get $waves time]
    set start [lindex $edges end-1]
    set rings [lmap node {ring1 ring2 ring3} { set node xdco.$node }]
    set first [lsearch -sorted -real -bisect $times $start]
    set last [lsearch -sorted -real -bisect $times [lindex $edges end]]
    set angles {}
    for {set i $first} {$i <= $last} {incr i} {
        lappend angles [theta {*}[lmap net $rings { lindex [dict get $waves $net] $i }]]
    }
    set turn [unwrap $angles]
    if {abs(abs([lindex $turn end] - [lindex $turn 0]) - 2 * acos(-1)) > 0.2} {
        error "the ring's angle turns by [format %.3f [expr {[lindex $turn end] - [lindex $turn 0]}]] rad in a cycle"
    }
    set samples {}
    for {set k 0} {$k < $bias_points} {incr k} {
        set time [expr {$start + $period * $k / double($bias_points)}]
        set voltages [dict create 0 0.0]
        dict for {net values} $waves {
            if {$net in {time supply}} continue
            dict set voltages $net [noise::sample $times $values $time]
        }
        set angle [theta {*}[lmap net $rings { dict get $voltages $net }]]
        lappend samples [list $angle $voltages]
    }
    return $samples
}

# Drain noise of every DCO device at every bias sample: a copy of the device
# with its terminals held at the sample's voltages, its drain current summed
# into one output through 1 Ohm transresistances. Returns, for each device,
# the white densities (A^2/Hz) and flicker amplitudes at the samples.
proc noisecheck::densities {devices map samples} {
    variable density_frequency
    set dir [spicerun::setting dir]
    set deck "DCO device drain noise at the reference's bias samples\n[spicerun::preamble]"
    append deck "Vnoise_in noise_in 0 dc 0 ac 1\nRnoise_in noise_in 0 1k\n"
    set previous 0
    set names {}
    foreach sample $samples index [lsearch -all [lrepeat [llength $samples] x] x] {
        set voltages [lindex $sample 1]
        foreach device $devices {
            lassign $device name drain gate source model fins bulk
            set copy ncopy_${index}_$name
            set terminals {}
            foreach role {d g s b} net [list $drain $gate $source $bulk] {
                set value [dict get $voltages [dict get $map $net]]
                append deck "V${role}_$copy ${role}_$copy 0 [format %.6f $value]\n"
                lappend terminals ${role}_$copy
            }
            append deck "$copy [join $terminals] $model nfin=$fins\n"
            append deck "Hsense_$copy sense_$copy $previous Vd_$copy 1\n"
            set previous sense_$copy
            lappend names $copy
        }
    }
    # ngspice refuses a wrdata of every copy at once, so each sample has a file
    append deck ".control\nnoise v($previous) vnoise_in lin 1 $density_frequency $density_frequency 1\nsetplot noise1\n"
    set files {}
    set count [llength $devices]
    for {set index 0} {$index < [llength $samples]} {incr index} {
        set file [file join $dir densities_$index.txt]
        file delete $file
        set vectors {}
        foreach name [lrange $names [expr {$index * $count}] [expr {($index + 1) * $count - 1}]] {
            lappend vectors onoise_$name onoise_${name}_1overf
        }
        append deck "wrdata $file [join $vectors]\n"
        lappend files $file
    }
    append deck "rusage everything\n.endc\n.end\n"
    spicerun::run densities $deck
    set result [dict create]
    foreach file $files {
        set columns [lrange [spicerun::read_table $file] 1 end]
        if {[llength $columns] != 2 * $count} { error "$file has [llength $columns] value columns for [expr {2 * $count}]" }
        foreach device $devices {total flicker} $columns {
            set name [lindex $device 0]
            dict lappend result $name [list [white_density [lindex $total 0] [lindex $flicker 0]] [lindex $flicker 0]]
        }
    }
    return $result
}

# Noise current sources, one a device from drain to source, each a unit
# trrandom draw scaled by a B source. Stationary sources carry the device's
# mean density over the cycle, cyclostationary ones follow it with the ring's
# angle through a pwl() table.
proc noisecheck::noise_sources {devices map samples densities kind} {
    variable sample_time
    variable merge_radians
    set angles [lmap sample $samples { lindex $sample 0 }]
    set text "Btheta theta 0 V = [theta_expression xdco.ring1 xdco.ring2 xdco.ring3]\n"
    foreach device $devices {
        lassign $device name drain gate source
        set drain [dict get $map $drain]
        set source [dict get $map $source]
        if {$drain eq $source} continue
        set whites [lmap entry [dict get $densities $name] { lindex $entry 0 }]
        set amplitudes [lmap white $whites { expr {sqrt($white / (2.0 * $sample_time))} }]
        append text "Vunit_$name unit_$name 0 trrandom(2 [format %g $sample_time] 0 1 0)\n"
        if {$kind eq "stationary"} {
            set scale [format %.6e [expr {sqrt([noise::mean $whites] / (2.0 * $sample_time))}]]
        } elseif {$kind eq "cyclostationary"} {
            set points {}
            foreach pair [angle_table $angles $amplitudes $merge_radians] {
                lappend points [format %.6f [lindex $pair 0]] [format %.6e [lindex $pair 1]]
            }
            set scale "pwl(v(theta), [join $points {, }])"
        } else {
            error "unknown noise kind $kind"
        }
        append text "Bnoise_$name $drain $source I = v(unit_$name) * $scale\n"
    }
    return $text
}

# Both noisy transients at once, each in its own ngspice process.
proc noisecheck::noisy_runs {band fine devices map samples densities} {
    variable lead
    variable noisy_cycles
    variable seed
    set dir [spicerun::folder]
    set stop [expr {$lead + ($noisy_cycles + 2) / 6.4e9}]
    set channels {}
    foreach kind {stationary cyclostationary} {
        set deck [base_deck "DCO with $kind device noise" $band $fine $stop]
        append deck ".option seed=$seed\n"
        append deck [noise_sources $devices $map $samples $densities $kind]
        append deck ".control\nrun\nrusage everything\nwrdata [file join $dir $kind.txt] v(xdco.ring1) v(out)\n.endc\n.end\n"
        set out [open [file join $dir $kind.sp] w]
        puts $out $deck
        close $out
        file delete [file join $dir $kind.txt]
        set here [pwd]
        cd $dir
        set failed [catch { open "|ngspice -b $kind.sp >& $kind.log" w } channel]
        cd $here
        if {$failed} { error "cannot start ngspice on $kind.sp: $channel" }
        lappend channels $kind $channel
    }
    set results {}
    foreach {kind channel} $channels {
        set status [catch { close $channel } message]
        set log [spicerun::read_file [file join $dir $kind.log]]
        if {$status} { error "ngspice failed on $kind.sp: $message" }
        set bad [spicerun::failure $log]
        if {$bad ne ""} { error "ngspice reported '$bad' in $kind.log" }
        set columns [spicerun::read_table [file join $dir $kind.txt]]
        if {[llength $columns] != 3} { error "$kind.txt has [llength $columns] columns" }
        dict set results $kind [list $columns [run_figures $log]]
    }
    return $results
}

# BUDGET

# Reads the noise budget's inputs file: the DCO frequency, the ISF rows
# {node phase value charge} and the noise rows {phase device node sign white}.
proc noisecheck::read_inputs {path} {
    set isf {}
    set rows {}
    set frequency ""
    set spread ""
    foreach line [split [spicerun::read_file $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        if {[lindex $fields 0] eq "#"} {
            if {[regexp {period spread ([0-9.eE+-]+) fs} $line -> value]} { set spread [expr {$value * 1e-15}] }
            continue
        }
        switch -- [lindex $fields 0] {
            f_dco_hz { set frequency [lindex $fields 1] }
            isf {
                if {[llength $fields] != 6} { error "cannot read '$line' in $path" }
                lappend isf [lrange $fields 1 4]
            }
            noise {
                if {[llength $fields] != 8} { error "cannot read '$line' in $path" }
                lappend rows [lrange $fields 1 5]
            }
        }
    }
    foreach row $isf {
        foreach value [lrange $row 1 3] {
            if {![string is double -strict $value]} { error "not a number in $path: $value" }
        }
    }
    foreach row $rows {
        foreach value [lreplace $row 1 2] {
            if {![string is double -strict $value]} { error "not a number in $path: $value" }
        }
    }
    if {$frequency eq "" || $spread eq "" || ![llength $isf] || ![llength $rows]} {
        error "$path lacks the DCO frequency, the period spread, ISF rows or noise rows"
    }
    return [dict create frequency $frequency spread $spread isf $isf noise $rows]
}

# Per-node ISF tables {phase value} from the smallest kicks, sorted by phase.
proc noisecheck::isf_tables {isf} {
    set base [tcl::mathfunc::min {*}[lmap row $isf { lindex $row 3 }]]
    set tables [dict create]
    foreach row $isf {
        lassign $row node phase value charge
        if {$charge != $base} continue
        dict lappend tables $node [list [expr {$phase - floor($phase)}] $value]
    }
    dict for {node table} $tables {
        if {[llength $table] < 4} { error "node $node has only [llength $table] kicks" }
        dict set tables $node [lsort -real -index 0 $table]
    }
    return $tables
}

# Periodic linear interpolation of a sorted {phase value} table.
proc noisecheck::isf_at {table phase} {
    set phase [expr {$phase - floor($phase)}]
    set previous [lindex $table end]
    set previous [list [expr {[lindex $previous 0] - 1.0}] [lindex $previous 1]]
    foreach pair [concat $table [list [list [expr {[lindex $table 0 0] + 1.0}] [lindex $table 0 1]]]] {
        if {[lindex $pair 0] >= $phase} {
            lassign $previous p0 v0
            lassign $pair p1 v1
            if {$p1 == $p0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($phase - $p0) / ($p1 - $p0)}]
        }
        set previous $pair
    }
    error "phase $phase is beyond the ISF table"
}

# White coefficient of the DCO's phase PSD, S_phi(f) = coefficient / (2 pi f)^2,
# from the budget's ISF and device noise: with the densities at each bias
# point as the budget weights them, and with each device's density made
# constant at its mean over the cycle, as the stationary run injects it.
proc noisecheck::white_coefficients {inputs} {
    set tables [isf_tables [dict get $inputs isf]]
    set phases [lsort -real -unique [lmap row [dict get $inputs noise] { lindex $row 0 }]]
    set count [llength $phases]
    set entries [dict create]
    foreach row [dict get $inputs noise] {
        lassign $row phase device node sign white
        if {![dict exists $tables $node]} { error "noise reaches node $node, which has no ISF" }
        dict set entries $device $node $phase [list $sign $white]
    }
    set cyclo 0.0
    set stationary 0.0
    dict for {device nodes} $entries {
        set means [dict create]
        dict for {node points} $nodes {
            set total 0.0
            dict for {phase entry} $points { set total [expr {$total + [lindex $entry 1]}] }
            dict set means $node [list [lindex [dict values $points] 0 0] [expr {$total / $count}]]
        }
        foreach phase $phases {
            set sum 0.0
            set flat 0.0
            dict for {node points} $nodes {
                set gamma [isf_at [dict get $tables $node] $phase]
                if {[dict exists $points $phase]} {
                    lassign [dict get $points $phase] sign white
                    set sum [expr {$sum + $sign * $gamma * sqrt($white)}]
                }
                lassign [dict get $means $node] sign white
                set flat [expr {$flat + $sign * $gamma * sqrt($white)}]
            }
            set cyclo [expr {$cyclo + $sum ** 2 / $count}]
            set stationary [expr {$stationary + $flat ** 2 / $count}]
        }
    }
    return [list $cyclo $stationary]
}

# Period jitter of white FM noise with phase PSD coefficient / (2 pi f)^2.
proc noisecheck::coefficient_jitter {coefficient frequency} {
    return [expr {sqrt($coefficient / (8 * acos(-1) ** 2 * $frequency ** 3))}]
}

proc noisecheck::budget_figure {report name} {
    if {![regexp -line "^$name = (\[-0-9.eE+\]+)\$" $report -> value]} { error "the noise budget printed no $name" }
    return $value
}

# MAIN

proc noisecheck::elapsed {started} {
    return [expr {([clock milliseconds] - $started) / 60000.0}]
}

proc noisecheck::main {corner} {
    variable root
    variable noisy_cycles
    variable offset_hz
    variable lengths
    variable max_step
    set started [clock milliseconds]
    set dir [prepare $corner]
    set entry [dict get [presets::read_table $presets::table] $corner]
    set band [dict get $entry band]
    set fine [dict get $entry fine]
    set trim [dict get $entry trim]
    set cpu [dict create]
    set walls [dict create]

    # NOISE BUDGET AT THE SAME CODES
    # The model bench measures its noise inputs at a 1 ps step.
    set noise::max_step 1e-12
    set inputs_path [noise::measure $band $fine $trim]
    set seconds 0.0
    foreach log [glob -directory [file join $dir noise] *.log] {
        if {[regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} [spicerun::read_file $log] -> value]} {
            set seconds [expr {$seconds + $value}]
        }
    }
    dict set cpu budget $seconds
    dict set walls budget [elapsed $started]
    set report [noise::budget $inputs_path {}]
    set budget_dbc [budget_figure $report dco_pn_10mhz_dbc]
    set inputs [read_inputs $inputs_path]
    lassign [white_coefficients $inputs] cyclo_coefficient stationary_coefficient

    # NOISELESS REFERENCE
    lassign [reference_run $band $fine] waves map devices reference_cost
    dict set cpu reference [lindex $reference_cost 0]
    dict set walls reference [elapsed $started]
    set times [dict get $waves time]
    set threshold [threshold $waves xdco.ring1]
    set ring_edges [edges $times [dict get $waves xdco.ring1] $threshold]
    set out_edges [edges $times [dict get $waves out] [expr {[spicerun::setting vdd] / 2.0}]]
    lassign [period_figures $ring_edges] period floor_sigma floor_c2c
    lassign [period_figures $out_edges] - out_floor_sigma out_floor_c2c
    set frequency [expr {1.0 / $period}]
    set first [lsearch -sorted -real -bisect $times [lindex $ring_edges 0]]
    set last [lsearch -sorted -real -bisect $times [lindex $ring_edges end]]
    set energy 0.0
    for {set i $first} {$i < $last} {incr i} {
        set energy [expr {$energy + ([lindex [dict get $waves supply] $i] + [lindex [dict get $waves supply] $i+1]) / 2.0 \
            * ([lindex $times $i+1] - [lindex $times $i])}]
    }
    set milliwatts [expr {-1e3 * [spicerun::setting vdd] * $energy / ([lindex $times $last] - [lindex $times $first])}]
    set floors {}
    foreach length $lengths { lappend floors [accumulated $ring_edges $length] }

    # DEVICE NOISE AT THE BIAS SAMPLES
    set samples [bias_samples $waves $ring_edges $period]
    set densities [densities $devices $map $samples]
    set log [spicerun::read_file [file join $dir densities.log]]
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log -> seconds]} { error "densities.log has no analysis time" }
    dict set cpu densities $seconds
    dict set walls densities [elapsed $started]

    # NOISY RUNS
    set runs [noisy_runs $band $fine $devices $map $samples $densities]
    dict set walls noisy [elapsed $started]
    set measured [dict create]
    dict for {kind run} $runs {
        lassign $run columns cost
        lassign $cost seconds points
        dict set cpu $kind $seconds
        dict set measured $kind points $points
        lassign $columns times ring out
        set edges [edges $times $ring $threshold]
        if {[llength $edges] < $noisy_cycles - 10} { error "$kind run has only [llength $edges] ring edges" }
        lassign [period_figures $edges] mean sigma c2c
        lassign [period_figures [edges $times $out [expr {[spicerun::setting vdd] / 2.0}]]] - out_sigma out_c2c
        dict set measured $kind period $mean
        dict set measured $kind sigma [above_floor $sigma $floor_sigma]
        dict set measured $kind c2c [above_floor $c2c $floor_c2c]
        dict set measured $kind out_sigma [above_floor $out_sigma $out_floor_sigma]
        dict set measured $kind raw $sigma
        dict set measured $kind edges [llength $edges]
        dict set measured $kind accumulated [lmap length $lengths floor $floors {
            expr {[above_floor [accumulated $edges $length] $floor] / sqrt($length)}
        }]
    }

    # FIGURES
    set wall [elapsed $started]
    set budget_sigma [implied_jitter $budget_dbc $offset_hz $frequency]
    set white_sigma [coefficient_jitter $cyclo_coefficient $frequency]
    set stationary_sigma [coefficient_jitter $stationary_coefficient $frequency]
    set white_dbc [equivalent_dbc $white_sigma $offset_hz $frequency]
    set cyclo_sigma [dict get $measured cyclostationary sigma]
    set cyclo_dbc [equivalent_dbc $cyclo_sigma $offset_hz $frequency]
    set lines {}
    lappend lines "DCO period jitter at $corner, band $band, fine $fine, schematic transistors, white device noise injected by seeded trrandom sources (seed $noisecheck::seed, [format %g $noisecheck::sample_time] s hold, [format %g $max_step] s maximum step)"
    lappend lines "f_dco_ghz = [format %.5f [expr {$frequency / 1e9}]]"
    lappend lines "dco_power_mw = [format %.4f $milliwatts]"
    lappend lines "floor_period_fs = [format %.2f [expr {$floor_sigma * 1e15}]]"
    lappend lines "floor_c2c_fs = [format %.2f [expr {$floor_c2c * 1e15}]]"
    lappend lines "budget_period_spread_fs = [format %.2f [expr {[dict get $inputs spread] * 1e15}]]"
    lappend lines "budget_pn_10mhz_dbc = [format %.2f $budget_dbc]"
    lappend lines "budget_white_pn_10mhz_dbc = [format %.2f $white_dbc]"
    lappend lines "budget_implied_jitter_fs = [format %.2f [expr {$budget_sigma * 1e15}]]"
    lappend lines "budget_white_jitter_fs = [format %.2f [expr {$white_sigma * 1e15}]]"
    lappend lines "budget_stationary_jitter_fs = [format %.2f [expr {$stationary_sigma * 1e15}]]"
    foreach kind {stationary cyclostationary} {
        lappend lines "${kind}_edges = [dict get $measured $kind edges]"
        lappend lines "${kind}_period_ps = [format %.4f [expr {[dict get $measured $kind period] * 1e12}]]"
        lappend lines "${kind}_jitter_fs = [format %.2f [expr {[dict get $measured $kind sigma] * 1e15}]]"
        lappend lines "${kind}_c2c_fs = [format %.2f [expr {[dict get $measured $kind c2c] * 1e15}]]"
        lappend lines "${kind}_out_jitter_fs = [format %.2f [expr {[dict get $measured $kind out_sigma] * 1e15}]]"
        foreach length $lengths value [dict get $measured $kind accumulated] {
            lappend lines "${kind}_accumulated_${length}_fs = [format %.2f [expr {$value * 1e15}]]"
        }
    }
    lappend lines "check_pn_10mhz_dbc = [format %.2f $cyclo_dbc]"
    lappend lines "check_fom_db = [format %.2f [figure_of_merit $cyclo_dbc $offset_hz $frequency $milliwatts]]"
    lappend lines "budget_fom_db = [format %.2f [figure_of_merit $budget_dbc $offset_hz $frequency $milliwatts]]"
    lappend lines "check_against_budget_db = [format %.2f [expr {$cyclo_dbc - $budget_dbc}]]"
    lappend lines "check_against_budget_white_db = [format %.2f [expr {$cyclo_dbc - $white_dbc}]]"
    lappend lines "stationary_against_prediction_db = [format %.2f [expr {20 * log10([dict get $measured stationary sigma] / $stationary_sigma)}]]"
    set devices_count [expr {[llength $devices] + 2}]
    foreach kind {stationary cyclostationary} {
        lappend lines "${kind}_estimate_cpu_minutes = [format %.1f [expr {[estimate $devices_count [dict get $measured $kind points]] / 60.0}]]"
    }
    dict for {part seconds} $cpu {
        lappend lines "cpu_minutes_$part = [format %.2f [expr {$seconds / 60.0}]]"
    }
    lappend lines "cpu_minutes = [format %.2f [expr {[tcl::mathop::+ {*}[dict values $cpu]] / 60.0}]]"
    dict for {part minutes} $walls {
        lappend lines "wall_minutes_after_$part = [format %.2f $minutes]"
    }
    lappend lines "wall_minutes = [format %.2f $wall]"
    set out [open [file join $dir report.txt] w]
    puts $out [join $lines \n]
    puts $out "\nNoise budget report:\n$report"
    close $out
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh scripts/dco_noise_check.tcl ?CORNER?"
        exit 2
    }
    if {[catch {noisecheck::main [expr {[llength $argv] ? [lindex $argv 0] : "tt"}]} message]} {
        puts stderr "dco_noise_check: $message"
        exit 1
    }
}
