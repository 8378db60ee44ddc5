namespace eval buffer {
    variable library [file normalize [info script]]
    variable tap 9                     ;# line X tap that the buffer drives
    variable rise_at 5e-12             ;# source edges
    variable fall_at 60e-12
    variable stop 150e-12
    variable max_step 1.5e-12          ;# 2 ps stopped at ff with "Timestep too small"
}
source [file join [file dirname $buffer::library] lines.tcl]

# STATISTICS

proc buffer::numbers {values} {
    if {![llength $values]} { error "no values" }
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "not a finite number: $value"
        }
    }
}

# Sample standard deviation (n - 1).
proc buffer::deviation {values} {
    numbers $values
    set count [llength $values]
    if {$count < 2} { error "need at least 2 values, got $count" }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Spread of values in % of a reference delay.
proc buffer::share {values reference} {
    numbers [list $reference]
    if {$reference <= 0} { error "reference delay must be positive, not $reference" }
    return [expr {100.0 * [deviation $values] / $reference}]
}

proc buffer::differences {rises falls} {
    if {[llength $rises] != [llength $falls]} { error "[llength $rises] rising and [llength $falls] falling delays" }
    numbers $rises
    numbers $falls
    return [lmap rise $rises fall $falls { expr {$rise - $fall} }]
}

# Returns a dict: rise, fall and difference spreads in % and the worse edge
# with its spread. The difference is taken against the mean of both nominal
# delays.
proc buffer::spreads {rises falls tau_rise tau_fall} {
    set rise [share $rises $tau_rise]
    set fall [share $falls $tau_fall]
    set difference [share [differences $rises $falls] [expr {($tau_rise + $tau_fall) / 2.0}]]
    set edge [expr {$rise >= $fall ? "rise" : "fall"}]
    return [dict create rise $rise fall $fall difference $difference \
        worst [expr {max($rise, $fall)}] edge $edge]
}

# LINE X TRIM

# tau1 of the tdc bench's line X deck at a code.
proc buffer::line_x_tau {preamble code} {
    set folder [tdc::run_deck line_x_$code [lines::solve [tdc::line_x_run_deck $preamble $code]]]
    return [tdc::line_x_read $folder]
}

# DECK

# Arbiters on a line X tap that fire at the lock code.
proc buffer::firing {tap} {
    set fired {}
    foreach pair [tdc::arbiters] {
        lassign $pair m i j
        if {$i == $tap && $m < $tdc::lock_code} { lappend fired $m }
    }
    return $fired
}

# Instances of one copy as {name path line}. The paths are those of the
# assembled TDC where the cell is one of its own, so that a seed draws the
# same offsets here as on the whole TDC. The tap cells follow
# tdc::line_x_deck: arbiters that fire at the lock code are latches with Y
# low, the rest and the fill are dummies. The driver's own tap carries ten
# dummy inputs, because it only shapes the buffer's input edge.
proc buffer::instances {index} {
    variable tap
    set previous tap[expr {$tap - 1}]_$index
    set output tap${tap}_$index
    set next tap[expr {$tap + 1}]_$index
    set bank "[lmap pin [tdc::bank_pins] { format %s_%d $pin $index }] vdd 0 tdc_buf_x"
    set list {}
    lappend list [list xdrive_$index xtdc.xline_x[expr {$tap - 1}] "in_$index $previous $bank"]
    lappend list [list xbuffer_$index xtdc.xline_x$tap "$previous $output $bank"]
    lappend list [list xnext_$index xtdc.xline_x[expr {$tap + 1}] "$output $next $bank"]
    set fired [firing $tap]
    foreach m $fired {
        lappend list [list xarbiter${m}_$index xtdc.xarbiter$m "$output 0 q${m}_$index vdd 0 tdc_latch"]
    }
    foreach {net count role} [list $previous 10 fill_previous $output [expr {10 - [llength $fired]}] fill_tap $next 10 fill_next] {
        foreach line [split [string trim [tdc::dummy_fill $net $count]] \n] {
            set tokens [regexp -all -inline {\S+} $line]
            set size [lindex [split [lindex $tokens 0] _] end]
            lappend list [list x${role}${size}_$index ${role}$size [join [lrange $tokens 1 end]]]
        }
    }
    return $list
}

# The trim bank's lines of one copy, held at the code by sources.
proc buffer::trim_lines {trim index} {
    if {![string is integer -strict $trim] || $trim < 0 || $trim > 31} { error "trim code must be 0 to 31, not $trim" }
    set text ""
    foreach bit {4 3 2 1 0} {
        set on [expr {($trim >> $bit) & 1}]
        append text "Vt${bit}_$index t${bit}_$index 0 [expr {$on ? "{vdd}" : 0}]\n"
        append text "Vtb${bit}_$index tb${bit}_$index 0 [expr {$on ? 0 : "{vdd}"}]\n"
    }
    return $text
}

# Deck of one copy a seed, a seed of 0 being the nominal copy. Every device
# of a copy carries its draw. Each copy has its own trim lines held by
# sources. On one driver, ten copies that switch together kicked its lines
# and cut the nominal delay by 5 % at tt, where in the TDC one buffer
# switches at a time on lines that carry every buffer's bank.
proc buffer::deck {preamble trim seeds} {
    variable rise_at
    variable fall_at
    variable stop
    variable max_step
    variable tap
    set cells [mismatch::subcircuits [kadra::netlist_files $preamble]]
    set edge $tdc::edge
    set rise_end [expr {$rise_at + $edge}]
    set fall_end [expr {$fall_at + $edge}]
    set text "tdc line buffer\n$preamble[tdc::options]"
    append text "Vdd vdd 0 {vdd}\n"
    append text "Vin in_source 0 pwl(0 0 $rise_at 0 $rise_end {vdd} $fall_at {vdd} $fall_end 0)\n"
    set definitions ""
    set count 0
    set vectors {}
    set index 0
    foreach seed $seeds {
        incr index
        append text "Rin_$index in_source in_$index $tdc::source_resistance\n"
        append text [trim_lines $trim $index]
        foreach entry [instances $index] {
            lassign $entry name path line
            set tokens [regexp -all -inline {\S+} "$name $line"]
            if {$seed != 0} {
                set copy [mismatch::copy $cells [mismatch::instance_cell $tokens] $path $seed definitions count]
                set tokens [regexp -all -inline {\S+} [mismatch::rename_instance $tokens $copy]]
            }
            append text "[join $tokens]\n"
        }
        foreach net [list tap[expr {$tap - 1}]_$index tap${tap}_$index tap[expr {$tap + 1}]_$index] {
            append text "Cwire_$net $net 0 {cwire}\n"
        }
        lappend vectors v(tap[expr {$tap - 1}]_$index) v(tap${tap}_$index)
    }
    append text $definitions
    append text ".tran 1p $stop 0 $max_step\n"
    append text ".control\nrun\nwrdata buffer.txt [join $vectors]\n.endc\n.end\n"
    return [lines::solve $text]
}

# Rising and falling delays of each copy, input tap to output tap at half
# the supply, as a list of {rise fall}. Each output must have reached 90 %
# of its swing before the input turns and by the end of the run.
proc buffer::read {path count} {
    set table [spicerun::read_table $path]
    if {[llength $table] != 2 * $count + 1} { error "$path holds [expr {([llength $table] - 1) / 2}] copies, not $count" }
    set times [lindex $table 0]
    set vdd [spicerun::setting vdd]
    set mid [expr {$vdd / 2.0}]
    set delays {}
    foreach {input output} [lrange $table 1 end] {
        set in_rise [tdc::crossing $times $input $mid rise]
        set out_rise [tdc::crossing $times $output $mid rise $in_rise]
        set in_fall [tdc::crossing $times $input $mid fall $in_rise]
        set out_fall [tdc::crossing $times $output $mid fall $in_fall]
        if {[tdc::sample $times $output $in_fall] < 0.9 * $vdd || [lindex $output end] > 0.1 * $vdd} {
            error "a copy in $path has not settled before the next edge"
        }
        lappend delays [list [expr {$out_rise - $in_rise}] [expr {$out_fall - $in_fall}]]
    }
    return $delays
}
