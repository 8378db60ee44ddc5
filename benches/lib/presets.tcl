package require sha256

namespace eval presets {
    variable library [file normalize [info script]]
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable table [file join $root benches presets.txt]
    variable version 3
    variable target_ghz 6.4
    variable modulus 16
    variable free_stop 6.5e-9
    variable fine_passes 3
    variable dll_start 0.40
    variable workers 2                 ;# searches at once, PRESET_WORKERS to lower it
    variable fields {
        key run band fine trim vctrl_v tau1_ps fine_search fit divider_delay_ps dco_ghz div_edges_ns
    }
}
if {[info exists ::env(PRESET_WORKERS)]} { set presets::workers $::env(PRESET_WORKERS) }

# KEY

# Netlist text without comments, blank lines or trailing blanks, so that the
# path that the exporter writes into each file leaves the key alone.
proc presets::clean {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {$line eq "" || [string match {\**} [string trimleft $line]]} continue
        lappend lines $line
    }
    return [join $lines \n]
}

proc presets::digest {text} {
    return [sha2::sha256 -hex [encoding convertto utf-8 $text]]
}

# Hash of what the searches depend on: the content of every netlist file, in
# any order and at any path, the corner's header lines, the settings and the
# Tcl code that runs the searches, without its comment lines.
proc presets::key {files header settings {code {}}} {
    if {![llength $files]} { error "no netlist files to key the presets on" }
    set digests {}
    foreach path $files {
        if {![file readable $path]} { error "cannot read netlist file $path" }
        lappend digests [digest [clean [spicerun::read_file $path]]]
    }
    if {![file readable $header]} { error "cannot read the corner header $header" }
    set text "netlists [lsort $digests]\n"
    append text "header [clean [spicerun::read_file $header]]\n"
    append text "settings $settings\n"
    foreach path $code {
        if {![file readable $path]} { error "cannot read search code $path" }
        append text "code [file tail $path] [digest [code_text [spicerun::read_file $path]]]\n"
    }
    return [digest $text]
}

proc presets::code_text {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend lines $line
    }
    return [join $lines \n]
}

# Libraries whose procs run the searches
proc presets::search_code {} {
    variable library
    set folder [file dirname $library]
    return [lmap name {presets kadra tdc cosim loopmeasure inlock spicerun} { file join $folder $name.tcl }]
}

proc presets::settings {} {
    variable version
    variable target_ghz
    variable modulus
    variable free_stop
    return [list version $version target_ghz $target_ghz modulus $modulus lock_code $inlock::lock_code \
        step [kadra::step] loop_step [kadra::step loop_step] options [string trim $kadra::options] source_ohms $kadra::source_ohms \
        code_edge $kadra::code_edge output_load $kadra::output_load logic_load $kadra::logic_load \
        free_stop $free_stop trim_target_ps 2.75]
}

# TABLE

# Entries of a table or of a run folder's entry file, as a dict by corner. A
# line that is not a comment, an unknown or repeated field, a missing field or
# a value out of range fails the reader.
proc presets::parse {text {source table}} {
    variable fields
    set entries [dict create]
    set corner ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        set values [lrange $words 1 end]
        if {$name eq "entry"} {
            if {$corner ne ""} { error "$source line $number: entry $corner has no end" }
            if {[llength $values] != 1} { error "$source line $number: entry needs one corner name" }
            set corner [lindex $values 0]
            if {[dict exists $entries $corner]} { error "$source line $number: a second entry for $corner" }
            set entry [dict create]
        } elseif {$name eq "end"} {
            if {$corner eq ""} { error "$source line $number: end outside an entry" }
            foreach field $fields {
                if {![dict exists $entry $field]} { error "$source: entry $corner has no $field" }
            }
            dict set entries $corner $entry
            set corner ""
        } elseif {$corner eq ""} {
            error "$source line $number: '$line' outside an entry"
        } elseif {$name ni $fields} {
            error "$source line $number: unknown field $name"
        } elseif {[dict exists $entry $name]} {
            error "$source line $number: $name given twice"
        } else {
            if {$name eq "run"} {
                set values [string trim [string range $line 3 end]]
            }
            dict set entry $name [check_field $name $values "$source line $number"]
        }
    }
    if {$corner ne ""} { error "$source: entry $corner has no end" }
    return $entries
}

proc presets::check_field {name values where} {
    switch -- $name {
        key {
            if {![regexp {^[0-9a-f]{64}$} $values]} { error "$where: key is not a 64-digit hash" }
        }
        run {
            if {$values eq ""} { error "$where: run is empty" }
        }
        band - fine - trim - fine_search {
            set top [dict get {band 127 fine 511 trim 31 fine_search 511} $name]
            if {[llength $values] != 1 || ![string is integer -strict $values] || $values < 0 || $values > $top} {
                error "$where: $name '$values' is not a code from 0 to $top"
            }
        }
        fit {
            if {[llength $values] != 4} { error "$where: fit needs four values" }
            lassign $values low high period_low period_high
            foreach value $values {
                if {![string is integer -strict $value] || $value < 0} { error "$where: fit value '$value' is not a whole number" }
            }
            if {$high <= $low || $high > 511} { error "$where: fit codes $low and $high are out of order or range" }
        }
        div_edges_ns {
            if {[llength $values] < 2} { error "$where: fewer than two DIV edges" }
            set last -1
            foreach value $values {
                if {![string is double -strict $value] || $value <= $last} { error "$where: DIV edges are not rising times" }
                set last $value
            }
        }
        default {
            if {[llength $values] != 1 || ![string is double -strict $values] || $values <= 0} {
                error "$where: $name '$values' is not a positive number"
            }
        }
    }
    return $values
}

proc presets::read_table {path} {
    if {![file readable $path]} { error "no preset table at $path" }
    return [parse [spicerun::read_file $path] [file tail $path]]
}

proc presets::format_entry {corner entry} {
    variable fields
    set text "entry $corner\n"
    foreach field $fields {
        if {![dict exists $entry $field]} { error "entry $corner has no $field" }
        append text "$field [dict get $entry $field]\n"
    }
    append text "end\n"
    return $text
}

# The entry of CORNER when its key matches, or an empty dict.
proc presets::lookup {entries corner key} {
    if {[dict exists $entries $corner] && [dict get $entries $corner key] eq $key} {
        return [dict get $entries $corner]
    }
    return {}
}

# FINE CODE ON THE WHOLE MACRO

# Fit of the band's periods in fs, scaled so that it gives PERIOD (s) at FINE.
proc presets::anchored_fit {fit fine period} {
    set ratio [expr {$period / [kadra::fit_period $fit $fine]}]
    dict with fit {
        set PERIOD_LOW_FS [expr {round($PERIOD_LOW_FS * $ratio)}]
        set PERIOD_HIGH_FS [expr {round($PERIOD_HIGH_FS * $ratio)}]
    }
    return $fit
}

# Fine code that puts the macro's DCO at the target, from its period at FINE
# and the band's slope from the fit.
proc presets::refined_fine {fit fine period target_hz} {
    set anchored [anchored_fit $fit $fine $period]
    set slope [expr {[kadra::fit_period $anchored 1] - [kadra::fit_period $anchored 0]}]
    if {$slope <= 0} { error "the fit's period does not rise with the fine code" }
    set code [expr {round($fine + (1.0 / $target_hz - $period) / $slope)}]
    if {$code < 32 || $code > 479} { error "the macro's DCO needs fine code $code, too close to an end" }
    return $code
}

# SEARCHES

# Trim and DLL lock point from a worker, band and fine codes here, then the
# fine code moved until the whole macro's DCO runs at the target, each step
# with its own operating point and free run. HINT is an older entry of the
# corner, whose codes start the searches.
proc presets::search {corner key hint} {
    variable root
    variable library
    variable target_ghz
    variable modulus
    variable fine_passes
    variable dll_start
    variable workers
    set dir [spicerun::setting dir]
    set vstart $dll_start
    set band_hint ""
    if {[dict size $hint]} {
        set vstart [dict get $hint vctrl_v]
        set band_hint [dict get $hint band]
    }

    set command "|[list tclsh $library line_x $vstart] 2>@1"
    if {$workers >= 2} {
        set ::env(SIGNOFF_DIR) [file join $dir dll]
        set worker [open $command r]
        set ::env(SIGNOFF_DIR) $dir
    }
    try {
        kadra::record_frequencies
        lassign [kadra::band_search $target_ghz $modulus $band_hint] band fine_search
        set fit [kadra::period_fit $band]
        set delay [kadra::divider_delay $band $fine_search $modulus]
    } on error {message options} {
        if {$workers >= 2} {
            catch {exec kill {*}[pid $worker]}
            catch {close $worker}
        }
        return -options $options $message
    }
    if {$workers < 2} {
        set ::env(SIGNOFF_DIR) [file join $dir dll]
        set worker [open $command r]
        set ::env(SIGNOFF_DIR) $dir
    }

    set answer [read $worker]
    if {[catch {close $worker} message]} { error "line X trim and DLL lock point search failed: $answer $message" }
    set result [lindex [split [string trim $answer] \n] end]
    if {[llength $result] != 3 || ![string is integer -strict [lindex $result 0]]
            || ![string is double -strict [lindex $result 1]] || ![string is double -strict [lindex $result 2]]} {
        error "line X trim and DLL lock point search gave '$result'"
    }
    lassign $result trim tau1 vctrl

    # The control is rounded as the entry keeps it, so that a later run from
    # the entry starts from the same operating point as the free runs here.
    set vctrl [format %.5f $vctrl]

    set fine $fine_search
    if {[dict size $hint] && [dict get $hint band] == $band} {
        set fine [expr {$fine_search + [dict get $hint fine] - [dict get $hint fine_search]}]
    }
    set target [expr {$target_ghz * 1e9}]
    for {set pass 1} {$pass <= $fine_passes} {incr pass} {
        set free [free_run $band $fine $trim $vctrl]
        set period [expr {1.0 / [dict get $free dco_hz]}]
        set next [refined_fine $fit $fine $period $target]
        if {$next == $fine} break
        if {$pass == $fine_passes} {
            if {abs($next - $fine) <= 1} break
            error "the fine code still moved from $fine to $next after $fine_passes free runs"
        }
        set fine $next
    }

    set folder [file normalize $dir]
    if {[string first $root/ $folder] == 0} { set folder [string range $folder [string length $root/] end] }
    return [dict create key $key run "[file tail [file dirname $dir]] at $corner, $folder" \
        band $band fine $fine trim $trim vctrl_v $vctrl tau1_ps [format %.3f [expr {$tau1 * 1e12}]] \
        fine_search $fine_search fit [dict values [anchored_fit $fit $fine $period]] \
        divider_delay_ps [format %.3f [expr {$delay * 1e12}]] \
        dco_ghz [format %.6f [expr {1e-9 / $period}]] \
        div_edges_ns [lmap t [dict get $free div_edges] { format %.6f [expr {$t * 1e9}] }]]
}

# Multiplier code that the gain trim would set at the preset codes, from the
# band's period slope over the fine code and the TDC step at the preset trim
# (tau1 / 9, since the DLL holds 9 tau2 = 8 tau1).
proc presets::multiplier {fit tau1 modulus} {
    dict with fit {}
    set slope [expr {1e-15 * ($PERIOD_HIGH_FS - $PERIOD_LOW_FS) / double($FINE_HIGH - $FINE_LOW)}]
    if {$slope <= 0 || $tau1 <= 0} { error "no loop gain from a period slope of $slope s and tau1 of $tau1 s" }
    set unity [expr {$cosim::kp_reset / 32.0 * $modulus * $slope / ($tau1 / 9.0)}]
    set code [expr {round(256 * $cosim::loop_gain / $unity)}]
    if {$code < 1 || $code > 1023} { error "multiplier code $code out of range" }
    return $code
}

# Operating point and free run of the whole macro at a set of codes.
proc presets::free_run {band fine trim vctrl} {
    variable modulus
    variable free_stop
    set dir [spicerun::setting dir]
    set initial "v(Xana.vctrl)=$vctrl"
    set start [kadra::operating_point $band $fine $modulus $trim $initial]
    # The logic stays in reset through the free run, so its multiplier is moot.
    set vvp [inlock::logic $dir $band $fine $trim 256]
    return [kadra::free_run $vvp $start $free_stop]
}

# The corner's presets, from the table when the key matches and from the
# searches otherwise. The entry is written to the run folder either way, for
# the table's generator.
proc presets::corner {} {
    variable table
    set corner [spicerun::setting corner]
    set dir [spicerun::setting dir]
    set key [key [kadra::netlist_files $kadra::includes] [spicerun::setting header] [settings] [search_code]]
    set entries [read_table $table]
    set entry [lookup $entries $corner $key]
    if {[dict size $entry]} {
        spicerun::figure preset_cached 1
        puts "presets from the table entry for $corner made by [dict get $entry run]"
    } else {
        set hint {}
        if {[dict exists $entries $corner]} { set hint [dict get $entries $corner] }
        spicerun::figure preset_cached 0
        set entry [search $corner $key $hint]
    }

    set out [open [file join $dir preset.txt] w]
    puts $out "# Preset entry of this run, for scripts/presets.tcl"
    puts -nonewline $out [format_entry $corner $entry]
    close $out

    dict with entry {}
    spicerun::figure preset_band $band
    spicerun::figure preset_fine $fine
    spicerun::figure preset_trim $trim
    spicerun::figure preset_vctrl_v $vctrl_v
    spicerun::figure preset_dco_ppm [format %.1f [expr {($dco_ghz / $presets::target_ghz - 1) * 1e6}]]
    lassign $fit low high period_low period_high
    return [dict create band $band fine $fine trim $trim vctrl $vctrl_v \
        fit [dict create FINE_LOW $low FINE_HIGH $high PERIOD_LOW_FS $period_low PERIOD_HIGH_FS $period_high] \
        delay [expr {$divider_delay_ps * 1e-12}] dco_hz [expr {$dco_ghz * 1e9}] tau1 [expr {$tau1_ps * 1e-12}] \
        div_edges [lmap t $div_edges_ns { expr {$t * 1e-9} }] key $key]
}

# WORKER
# Line X trim search, then the DLL lock point at that trim, in a folder of
# its own. Prints the trim code, tau1 (s) and vctrl (V) on its last line.
proc presets::line_x {vstart} {
    spicerun::folder
    set preamble [spicerun::preamble tdc]
    lassign [tdc::trim_search $preamble] trim tau1
    set vctrl [tdc::dll_lock_point $preamble $trim $vstart]
    puts "$trim $tau1 $vctrl"
}

if {[info exists argv0] && [file normalize $argv0] eq $presets::library} {
    source [file join [file dirname $presets::library] spicerun.tcl]
    source [file join [file dirname $presets::library] tdc.tcl]
    if {[llength $argv] != 2 || [lindex $argv 0] ne "line_x" || ![string is double -strict [lindex $argv 1]]} {
        puts stderr "usage: tclsh presets.tcl line_x VCTRL_START"
        exit 2
    }
    presets::line_x [lindex $argv 1]
}
