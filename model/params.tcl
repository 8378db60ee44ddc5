namespace eval params {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable bands 128
    variable codes 84
    variable required_trims {0 8 16 24 31}
}

foreach library {spicerun dco} {
    source [file join $params::root benches lib $library.tcl]
}

# Writes a parameter set. The dict holds source, corner, table (a list
# indexed by band of {f_fine0_ghz f_fine511_ghz}), trims (code and step in
# ps, in pairs), tdc_offset_ps, divider_delay_ps, dll_settle_ns and
# dll_dropout_ps_per_us (the change of tau2 a microsecond with the reference
# stopped).
proc params::write {path set} {
    check $set
    set out [open $path w]
    puts $out "# [dict get $set source]"
    puts $out "corner [dict get $set corner]"
    set band 0
    foreach row [dict get $set table] {
        lassign $row high low
        puts $out "band $band [format %.5f $high] [format %.5f $low]"
        incr band
    }
    foreach {code step} [dict get $set trims] {
        puts $out "trim $code [format %.4f $step]"
    }
    puts $out "tdc_offset_ps [format %.3f [dict get $set tdc_offset_ps]]"
    puts $out "tdc_codes [dict get $set tdc_codes]"
    puts $out "divider_delay_ps [format %.3f [dict get $set divider_delay_ps]]"
    puts $out "dll_settle_ns [format %.3f [dict get $set dll_settle_ns]]"
    puts $out "dll_dropout_ps_per_us [format %.5f [dict get $set dll_dropout_ps_per_us]]"
    close $out
}

# Reads a parameter set. Any missing, repeated or garbled line is an error.
# A comment line after the first names the source of the line below it.
proc params::read {path} {
    variable bands
    if {![file exists $path]} { error "no model parameter file $path" }
    set lines [split [string trimright [spicerun::read_file $path] \n] \n]
    if {![regexp {^#\s*(\S.*)$} [lindex $lines 0] -> source]} {
        error "$path: the first line must name the run that made the set"
    }
    set set [dict create source $source trims {}]
    set table {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} { error "$path line $number: empty line" }
        if {[string index [lindex $fields 0] 0] eq "#"} continue
        set key [lindex $fields 0]
        set values [lrange $fields 1 end]
        set counts {corner 1 band 3 trim 2 tdc_offset_ps 1 tdc_codes 1 divider_delay_ps 1 dll_settle_ns 1 dll_dropout_ps_per_us 1}
        if {![dict exists $counts $key]} { error "$path line $number: unknown key '$key'" }
        if {[llength $values] != [dict get $counts $key]} {
            error "$path line $number: $key takes [dict get $counts $key] values, not [llength $values]"
        }
        if {$key ne "corner"} {
            foreach value $values {
                if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                    error "$path line $number: '$value' is not a number"
                }
            }
        }
        switch -- $key {
            band {
                lassign $values band high low
                if {$band != [llength $table]} { error "$path line $number: band $band out of order" }
                lappend table [list $high $low]
            }
            trim {
                lassign $values code step
                if {[dict exists [dict get $set trims] $code]} { error "$path line $number: trim $code repeated" }
                dict set set trims $code $step
            }
            default {
                if {[dict exists $set $key]} { error "$path line $number: $key repeated" }
                dict set set $key [lindex $values 0]
            }
        }
    }
    dict set set table $table
    foreach key {corner tdc_offset_ps tdc_codes divider_delay_ps dll_settle_ns dll_dropout_ps_per_us} {
        if {![dict exists $set $key]} { error "$path: no $key line" }
    }
    check $set
    return $set
}

proc params::check {set} {
    variable bands
    variable codes
    variable required_trims
    foreach key {source corner table trims tdc_offset_ps tdc_codes divider_delay_ps dll_settle_ns dll_dropout_ps_per_us} {
        if {![dict exists $set $key]} { error "parameter set has no $key" }
    }
    if {[dict get $set corner] ni {tt ss ff}} { error "unknown corner '[dict get $set corner]'" }
    set table [dict get $set table]
    if {[llength $table] != $bands} { error "parameter set has [llength $table] bands, not $bands" }
    dco::check_table $table
    if {[dict get $set tdc_codes] != $codes} { error "tdc_codes must be $codes" }
    set trims [dict get $set trims]
    foreach code $required_trims {
        if {![dict exists $trims $code]} { error "parameter set has no step for trim code $code" }
    }
    foreach {code step} $trims {
        if {![string is integer -strict $code] || $code < 0 || $code > 31} { error "trim code '$code' is not 0 to 31" }
        if {$step <= 0} { error "trim $code: step must be positive" }
    }
    if {[dict get $set dll_settle_ns] < 0} { error "dll_settle_ns must not be negative" }
}

# FITTED QUANTITIES

# DCO frequency in GHz at a band and fine code, the period linear in FINE.
proc params::frequency {set band fine} {
    set table [dict get $set table]
    if {$band < 0 || $band >= [llength $table]} { error "no band $band" }
    if {$fine < 0 || $fine > 511} { error "fine code $fine is not 0 to 511" }
    lassign [lindex $table $band] high low
    set period [expr {1.0 / $high + (1.0 / $low - 1.0 / $high) * $fine / 511.0}]
    return [expr {1.0 / $period}]
}

# Fine gain in GHz per LSB at a band and fine code (positive: a larger code
# is slower).
proc params::fine_gain {set band fine} {
    lassign [lindex [dict get $set table] $band] high low
    set slope [expr {(1.0 / $low - 1.0 / $high) / 511.0}]
    set frequency [frequency $set $band $fine]
    return [expr {$frequency * $frequency * $slope}]
}

# TDC step in ps at a trim code, linear in the speed 1/step between the
# measured codes.
proc params::step {set code} {
    set points {}
    foreach {trim value} [dict get $set trims] { lappend points [list $trim [expr {1.0 / $value}]] }
    set points [lsort -real -index 0 $points]
    if {$code < [lindex $points 0 0] || $code > [lindex $points end 0]} { error "trim code $code outside the measured codes" }
    lassign [lindex $points 0] x0 y0
    foreach point $points {
        lassign $point x1 y1
        if {$code <= $x1} {
            if {$x1 == $x0} { return [expr {1.0 / $y1}] }
            return [expr {1.0 / ($y0 + ($y1 - $y0) * ($code - $x0) / double($x1 - $x0))}]
        }
        set x0 $x1
        set y0 $y1
    }
}

# Largest relative difference of set from reference, in percent, as
# {percent field}: every band's two frequencies, the trim steps at the codes
# that both hold, the divider delay and the DLL settling, and the TDC offset
# as a share of the reference's step at mid trim.
proc params::difference {set reference} {
    set worst 0.0
    set where none
    set compared {}
    set band 0
    foreach row [dict get $set table] other [dict get $reference table] {
        foreach value $row base $other end {fine0 fine511} {
            lappend compared "band $band $end" $value $base
        }
        incr band
    }
    dict for {code step} [dict get $set trims] {
        if {[dict exists [dict get $reference trims] $code]} {
            lappend compared "trim $code" $step [dict get [dict get $reference trims] $code]
        }
    }
    foreach key {divider_delay_ps dll_settle_ns} {
        lappend compared $key [dict get $set $key] [dict get $reference $key]
    }
    foreach {field value base} $compared {
        if {$base == 0} { error "reference $field is zero, so no relative difference" }
        set percent [expr {100.0 * abs($value - $base) / abs($base)}]
        if {$percent > $worst} {
            set worst $percent
            set where $field
        }
    }
    set offset [expr {100.0 * abs([dict get $set tdc_offset_ps] - [dict get $reference tdc_offset_ps]) / [step $reference 16]}]
    if {$offset > $worst} {
        set worst $offset
        set where tdc_offset_ps
    }
    return [list $worst $where]
}
