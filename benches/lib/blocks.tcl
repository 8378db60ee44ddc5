set blocks_dir [file dirname [file normalize [info script]]]
foreach library {spicerun loopmeasure kadra tdc} {
    if {![namespace exists ::$library]} { source [file join $blocks_dir $library.tcl] }
}
unset blocks_dir library

namespace eval blocks {
    variable library [file normalize [info script]]
    variable dco_span 48               ;# fine codes either side of the preset
    variable dco_stop 3.2e-9
    variable offset_resolution 0.05e-12
    variable ref_delay 400e-12         ;# first REF edge, after two DIV clock edges
    variable clock_period 156.25e-12   ;# retiming clock, 6.4 GHz
    variable clock_edge 10e-12
    variable fields {step_ps offset_ps inl_lsb arbiter_offset_ps arbiter0_offset_ps lag42_ps
        ref_edge_ps div_edge_ps period_low_fs period_high_fs fine_low fine_high divider_delay_ps cpu_s}
}

# TDC INPUTS AS IN THE LOOP
# In the loop REF reaches the TDC from its 2 kOhm source with the mux's input
# inverter on the same net, and DIV_CLK from the divider's retiming flop. The
# tdc bench's DIV source (20 ps behind 2 kOhm, 8.1 ps from 10 % to 50 %) put
# every line Y tap 2.5 ps late at tt against the flop's 1.6 ps edge, almost a
# step on code 42's lag. The conversion here therefore replaces that source by
# the retiming flop, clocked at 6.4 GHz with its data low for one DIV pulse,
# and loads REF with the mux's inverter.
proc blocks::loop_inputs {deck} {
    variable ref_delay
    variable clock_period
    variable clock_edge
    set pattern {Vdiv div_source 0 [^\n]*\nRdiv div_source div [^\n]*\n}
    set edge [expr {$ref_delay + $tdc::div_lag - 20e-12}]
    set first [expr {$edge - floor($edge / $clock_period) * $clock_period}]
    set fall [expr {$edge - 0.4 * $clock_period}]
    set rise [expr {$edge + 0.5 * $tdc::ref_period}]
    set high [format %.4e [expr {$clock_period / 2 - $clock_edge}]]
    set driver "Vdiv_clock div_clock_source 0 pulse(0 {vdd} [format %.4e $first] $clock_edge $clock_edge $high [format %.4e $clock_period])\n"
    append driver "Rdiv_clock div_clock_source div_clock $tdc::source_resistance\n"
    append driver "Vdiv_data div_data_source 0 pwl(0 {vdd} [format %.4e $fall] {vdd} [format %.4e [expr {$fall + 20e-12}]] 0"
    append driver " [format %.4e $rise] 0 [format %.4e [expr {$rise + 20e-12}]] {vdd})\n"
    append driver "Rdiv_data div_data_source div_data $tdc::source_resistance\n"
    append driver "Xretime div_clock div_data div_retime_clock div vdd 0 div_retime\n"
    append driver "Nmux_ref_p mux_refb ref vdd_load vdd_load pmos_lvt nfin=2\n"
    append driver "Nmux_ref_n mux_refb ref 0 0 nmos_lvt nfin=2\n"
    if {[regsub $pattern $deck [string map {\\ \\\\ & \\&} $driver] deck] != 1} {
        error "no DIV source in the TDC conversion deck to replace"
    }
    return $deck
}

# One conversion with the loop's inputs at the forced DLL control, as
# tdc::evaluate with its deck, and the REF and DIV edges at the TDC inputs
# from 10 % to 50 % of the supply.
proc blocks::conversion {preamble trim vctrl} {
    variable ref_delay
    set stop [expr {$ref_delay + 0.92 * $tdc::ref_period}]
    for {set attempt 0} {$attempt < 2} {incr attempt} {
        set saved $tdc::ref_delay
        set tdc::ref_delay $ref_delay
        set deck [loop_inputs [tdc::conversion_deck $preamble $trim $vctrl $stop]]
        set tdc::ref_delay $saved
        set folder [tdc::run_deck conversion $deck]
        set table [spicerun::read_table [file join $folder conversion.txt]]
        set result [tdc::read_conversion $table]
        if {[dict get $result settled]} {
            lassign $table times ref div
            set vdd [spicerun::setting vdd]
            foreach name {ref div} {
                set values [set $name]
                dict set result ${name}_edge [loopmeasure::rise_time $times $values [expr {0.1 * $vdd}] [expr {0.5 * $vdd}] $ref_delay]
            }
            return $result
        }
        set stop [expr {$stop + 0.5 * $tdc::ref_period}]
    }
    error "detector still active at $stop s with vctrl = $vctrl"
}

# TDC
# Thresholds from one whole-TDC conversion's tap times at the trim and the
# forced DLL control, and the arbiter offsets searched on their own decks.
proc blocks::tdc {trim vctrl} {
    variable offset_resolution
    set preamble [spicerun::preamble tdc]
    set conversion [conversion $preamble $trim $vctrl]
    set offsets [list [tdc::arbiter_offset $preamble $trim $vctrl b 20e-12 $offset_resolution]]
    set line [tdc::arbiter_offset $preamble $trim $vctrl a 20e-12 $offset_resolution]
    lappend offsets {*}[lrepeat 83 $line]
    set thresholds [tdc::thresholds [dict get $conversion rise_x] [dict get $conversion rise_y] $offsets]
    return [dict create thresholds $thresholds offsets [lrange $offsets 0 1] \
        ref_edge [dict get $conversion ref_edge] div_edge [dict get $conversion div_edge]]
}

# Least-squares line through the thresholds, as {step offset worst}: the
# lag at code 0 and the worst distance from the line in steps.
proc blocks::threshold_line {thresholds} {
    set linearity [tdc::linearity $thresholds]
    set step [dict get $linearity fit_step]
    set n [llength $thresholds]
    set mean 0.0
    foreach value $thresholds { set mean [expr {$mean + $value / $n}] }
    set offset [expr {$mean - $step * ($n - 1) / 2.0}]
    return [list $step $offset [expr {abs([dict get $linearity inl])}]]
}

# DCO AND DIVIDER
# Periods of the macro's oscillator deck either side of the preset fine code
# and the divider's delay at the preset codes.
proc blocks::dco {band fine modulus} {
    variable dco_span
    variable dco_stop
    set low [expr {max(0, $fine - $dco_span)}]
    set high [expr {min(511, $fine + $dco_span)}]
    set periods {}
    foreach code [list $low $high] {
        set deck [kadra::oscillator_deck "DCO at band $band fine $code" $band $code $modulus $dco_stop v(dco_out)]
        spicerun::run osc_$code $deck
        lassign [spicerun::read_table [file join [spicerun::setting dir] osc.txt]] time wave
        set edges [lmap t [loopmeasure::crossings $time $wave [expr {[spicerun::setting vdd] / 2.0}] rise] {
            if {$t < 0.8e-9} continue
            set t
        }]
        if {[llength $edges] < 8} { error "DCO at band $band fine $code gave [llength $edges] edges after start-up" }
        lappend periods [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
    }
    return [dict create fine_low $low fine_high $high period_low [lindex $periods 0] period_high [lindex $periods 1] \
        delay [kadra::divider_delay $band $fine $modulus]]
}

# CPU seconds of every ngspice log in the folder.
proc blocks::cpu_seconds {dir} {
    set total 0.0
    foreach log [glob -nocomplain -directory $dir *.log] {
        if {[regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} [spicerun::read_file $log] -> seconds]} {
            set total [expr {$total + $seconds}]
        }
    }
    return $total
}

# Every block at the preset codes, written to blocks.txt in the run folder as
# one field and value a line.
proc blocks::measure {band fine trim vctrl modulus lock_code} {
    set dir [spicerun::folder]
    set kadra::includes "[spicerun::preamble divider tdc kadra_analog]$kadra::options"
    set kadra::ring_node $kadra::transistor_ring_node
    set tdc [tdc $trim $vctrl]
    lassign [threshold_line [dict get $tdc thresholds]] step offset worst
    set dco [dco $band $fine $modulus]
    set values [dict create \
        step_ps [expr {$step * 1e12}] offset_ps [expr {$offset * 1e12}] inl_lsb $worst \
        arbiter0_offset_ps [expr {[lindex [dict get $tdc offsets] 0] * 1e12}] \
        arbiter_offset_ps [expr {[lindex [dict get $tdc offsets] 1] * 1e12}] \
        lag42_ps [expr {([lindex [dict get $tdc thresholds] $lock_code-1] + [lindex [dict get $tdc thresholds] $lock_code]) / 2.0 * 1e12}] \
        ref_edge_ps [expr {[dict get $tdc ref_edge] * 1e12}] div_edge_ps [expr {[dict get $tdc div_edge] * 1e12}] \
        period_low_fs [expr {[dict get $dco period_low] * 1e15}] period_high_fs [expr {[dict get $dco period_high] * 1e15}] \
        fine_low [dict get $dco fine_low] fine_high [dict get $dco fine_high] \
        divider_delay_ps [expr {[dict get $dco delay] * 1e12}] cpu_s [cpu_seconds $dir]]
    set out [open [file join $dir blocks.txt] w]
    dict for {field value} $values { puts $out "$field [format %.6g $value]" }
    close $out
}

# Reads blocks.txt. Every field must be there once, as a number.
proc blocks::read {path} {
    variable fields
    if {![file exists $path]} { error "no block measurements at $path" }
    set values [dict create]
    foreach line [split [string trim [spicerun::read_file $path]] \n] {
        if {[llength $line] != 2} { error "$path: unparsed line '$line'" }
        lassign $line field value
        if {$field ni $fields} { error "$path: unknown field $field" }
        if {[dict exists $values $field]} { error "$path: $field given twice" }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} { error "$path: $field is not a number: $value" }
        dict set values $field $value
    }
    foreach field $fields {
        if {![dict exists $values $field]} { error "$path: no $field" }
    }
    return $values
}

# WORKER
# Started beside a whole-loop transient with the run folder to use in
# SIGNOFF_DIR; the parent reads blocks.txt once the worker has ended.
proc blocks::start {dir band fine trim vctrl modulus lock_code} {
    variable library
    set saved $::env(SIGNOFF_DIR)
    set ::env(SIGNOFF_DIR) $dir
    set channel [open "|[list [info nameofexecutable] $library $band $fine $trim $vctrl $modulus $lock_code] 2>@1" r]
    set ::env(SIGNOFF_DIR) $saved
    return [list $channel $dir]
}

proc blocks::finish {handle} {
    lassign $handle channel dir
    set output [::read $channel]
    if {[catch {close $channel} message]} { error "block measurements failed: [string trim "$output $message"]" }
    return [read [file join $dir blocks.txt]]
}

proc blocks::stop {handle} {
    lassign $handle channel
    catch {exec kill {*}[pid $channel]}
    catch {close $channel}
}

if {[info exists ::argv0] && [file normalize $::argv0] eq $blocks::library} {
    if {[llength $::argv] != 6} {
        puts stderr "usage: tclsh blocks.tcl BAND FINE TRIM VCTRL MODULUS LOCK_CODE"
        exit 2
    }
    blocks::measure {*}$::argv
}
