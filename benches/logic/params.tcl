namespace eval logicparams {
    variable required_trims {0 8 16 24 31}
}

# Reads one model parameter set and returns a dict with corner, run, band
# (128 pairs of GHz at fine 0 and 511), trim (32 steps in ps, interpolated
# between the listed codes), tdc_offset_ps, divider_delay_ps, dll_settle_ns
# and dll_dropout_ps_per_us. Any missing, repeated or unreadable line is an
# error.
proc logicparams::read {path corner} {
    variable required_trims
    if {![file exists $path]} { error "missing parameter set $path" }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    set lines [split $text \n]
    if {![string match "#*" [string trim [lindex $lines 0]]]} {
        error "$path: the first line must name the run that made the set"
    }
    set result [dict create run [string trim [string range [string trim [lindex $lines 0]] 1 end]]]
    set bands [dict create]
    set trims [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match "#*" $line]} { continue }
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        set values [lrange $words 1 end]
        foreach value $values {
            if {$key ne "corner" && ([catch {expr {$value * 0.0 == 0.0}} finite] || !$finite)} {
                error "$path line $number: '$value' is not a number"
            }
        }
        switch -- $key {
            corner {
                if {[llength $values] != 1} { error "$path line $number: corner takes one name" }
                dict set result corner [lindex $values 0]
            }
            band {
                if {[llength $values] != 3} { error "$path line $number: band takes a code and two frequencies" }
                lassign $values code fast slow
                if {![string is integer -strict $code] || $code < 0 || $code > 127} {
                    error "$path line $number: band code $code outside 0 to 127"
                }
                if {[dict exists $bands $code]} { error "$path line $number: band $code given twice" }
                if {!($slow > 0 && $fast > $slow)} {
                    error "$path line $number: band $code needs 0 < f at fine 511 < f at fine 0"
                }
                dict set bands $code [list $fast $slow]
            }
            trim {
                if {[llength $values] != 2} { error "$path line $number: trim takes a code and a step" }
                lassign $values code step
                if {![string is integer -strict $code] || $code < 0 || $code > 31} {
                    error "$path line $number: trim code $code outside 0 to 31"
                }
                if {[dict exists $trims $code]} { error "$path line $number: trim $code given twice" }
                if {$step <= 0} { error "$path line $number: trim step must be positive" }
                dict set trims $code $step
            }
            tdc_offset_ps - divider_delay_ps - dll_settle_ns - dll_dropout_ps_per_us - tdc_codes {
                if {[llength $values] != 1} { error "$path line $number: $key takes one number" }
                if {[dict exists $result $key]} { error "$path line $number: $key given twice" }
                dict set result $key [lindex $values 0]
            }
            default { error "$path line $number: unknown line '$line'" }
        }
    }

    foreach key {corner tdc_offset_ps tdc_codes divider_delay_ps dll_settle_ns dll_dropout_ps_per_us} {
        if {![dict exists $result $key]} { error "$path: no $key line" }
    }
    if {[dict get $result corner] ne $corner} {
        error "$path: corner [dict get $result corner], expected $corner"
    }
    if {[dict get $result tdc_codes] != 84} { error "$path: tdc_codes [dict get $result tdc_codes], expected 84" }
    if {[dict get $result divider_delay_ps] <= 0} { error "$path: divider_delay_ps must be positive" }
    if {[dict get $result dll_settle_ns] <= 0} { error "$path: dll_settle_ns must be positive" }
    if {[dict size $bands] != 128} { error "$path: [dict size $bands] band lines, expected 128" }
    foreach code $required_trims {
        if {![dict exists $trims $code]} { error "$path: no trim line for code $code" }
    }

    set band_list {}
    for {set code 0} {$code < 128} {incr code} { lappend band_list [dict get $bands $code] }
    dict set result band $band_list

    # Linear between the listed codes
    set known [lsort -integer [dict keys $trims]]
    set steps {}
    for {set code 0} {$code < 32} {incr code} {
        if {[dict exists $trims $code]} {
            lappend steps [dict get $trims $code]
            continue
        }
        foreach low $known high [lrange $known 1 end] {
            if {$high ne "" && $low < $code && $code < $high} { break }
        }
        set low_step [dict get $trims $low]
        set high_step [dict get $trims $high]
        lappend steps [expr {$low_step + ($high_step - $low_step) * ($code - $low) / double($high - $low)}]
    }
    dict set result trim $steps
    return $result
}

# SystemVerilog declarations of the sets in order, for the macro model
proc logicparams::include {sets} {
    set count [llength $sets]
    set text "// Written by benches/logic.tcl from the model parameter sets.\n"
    append text "real band_fast \[[expr {$count * 128}]\];\n"
    append text "real band_slow \[[expr {$count * 128}]\];\n"
    append text "real trim_step \[[expr {$count * 32}]\];\n"
    foreach name {tdc_offset divider_delay dll_settle dll_dropout} {
        append text "real $name \[$count\];\n"
    }
    append text "initial begin\n"
    set index 0
    foreach set $sets {
        set code 0
        foreach pair [dict get $set band] {
            lassign $pair fast slow
            set slot [expr {$index * 128 + $code}]
            append text "    band_fast\[$slot\] = $fast; band_slow\[$slot\] = $slow;\n"
            incr code
        }
        set code 0
        foreach step [dict get $set trim] {
            append text "    trim_step\[[expr {$index * 32 + $code}]\] = $step;\n"
            incr code
        }
        append text "    tdc_offset\[$index\] = [dict get $set tdc_offset_ps];\n"
        append text "    divider_delay\[$index\] = [dict get $set divider_delay_ps];\n"
        append text "    dll_settle\[$index\] = [dict get $set dll_settle_ns];\n"
        append text "    dll_dropout\[$index\] = [dict get $set dll_dropout_ps_per_us];\n"
        incr index
    }
    append text "end\n"
    return $text
}
