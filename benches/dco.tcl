set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib spicerun.tcl]
source [file join $root benches lib dco.tcl]
source [file join $root benches lib kadra.tcl]
source [file join $root model measure.tcl]

set vdd [spicerun::setting vdd]
set threshold [expr {$vdd / 2.0}]
set edge 10e-12
set lead 100e-12                ;# ring start after en
set fine_top 511
set kdco_codes {192 320}

# Trap rings on the buffer's fast edges and the run aborts with steps much above
# 2 ps, whatever the ring period.
set step_limit 2e-12

# One setting is {band fine start stop}. Codes reach the DCO through 2 kOhm with
# 10 ps edges, as the logic's outputs will.
proc deck {name settings step} {
    global vdd edge
    set stop [lindex $settings end 3]
    set text "* $name\n[spicerun::preamble]"
    append text "vdd vdd 0 {vdd}\n"
    append text "ven en_drive 0 pwl(0 0 20p 0 [format %.6g [expr {20e-12 + $edge}]] $vdd)\n"
    append text "ren en_drive en 2k\ncwire_en en 0 {cwire}\n"
    set pins {}
    foreach {bus width} {band 7 fine 9} {
        for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
            append text "v$bus$bit ${bus}${bit}_drive 0 [dco::bit_waveform $settings $bus $bit $vdd $edge]\n"
            append text "r$bus$bit ${bus}${bit}_drive $bus$bit 2k\n"
            append text "cwire_$bus$bit $bus$bit 0 {cwire}\n"
            lappend pins $bus$bit
        }
    }
    append text "xdco en [join $pins] out vdd 0 dco\n"

    # DIVIDER AND MUX INPUTS
    append text "nload1p load1 out vdd vdd pmos_lvt nfin=2\n"
    append text "nload1n load1 out 0 0 nmos_lvt nfin=2\n"
    append text "nload2p load2 out vdd vdd pmos_lvt nfin=2\n"
    append text "nload2n load2 out 0 0 nmos_lvt nfin=2\n"

    # Every bench net carries its wire load too. Without it the drain-only load
    # outputs stalled the time step at ff.
    append text "cwire_out out 0 {cwire}\ncwire_load1 load1 0 {cwire}\ncwire_load2 load2 0 {cwire}\n"

    append text ".option method=trap\n"
    append text ".tran [format %.4g $step] [format %.6g $stop] 0 [format %.4g $step]\n"
    append text ".control\nrun\nwrdata $name.txt v(out) i(vdd)\n.endc\n.end\n"
    spicerun::run $name $text
    return [spicerun::read_table [file join [spicerun::setting dir] $name.txt]]
}

# Frequency of each setting, measured after skip of its window.
proc measure {columns settings skips {cycles 8}} {
    global threshold
    array set skip $skips
    lassign $columns times out
    set result {}
    foreach setting $settings {
        lassign $setting band fine start stop
        lappend result [dco::frequency $times $out $threshold [expr {$start + $skip($band,$fine)}] $stop $cycles]
    }
    return $result
}

# PROBE AND SWEEP
# The table is measured on the model bench's decks and windows. The probe's
# range ends size every window, so the sweep adapts to the corner. Each
# setting settles for 1.2 periods and is measured over two. Against nine
# periods after two of settling this moved no band end by more than 0.13 %
# at any corner, the time step's own scatter from one period to the next.
set preamble [spicerun::preamble]
set settings [measure::probe_settings]
spicerun::run dco_probe [measure::dco_deck $preamble dco_probe $settings $measure::step_limit $vdd]
set columns [spicerun::read_table [file join [spicerun::setting dir] dco_probe.txt]]
foreach setting $settings frequency [measure::setting_frequencies $columns $settings $threshold 1] {
    set probe_period([lindex $setting 0]) [expr {1.0 / $frequency}]
}

set table {}
for {set range 0} {$range < 4} {incr range} {
    set fast $probe_period([expr {32 * $range + 31}])
    set settings [measure::range_settings $range $probe_period([expr {32 * $range}]) $fast]
    set step [expr {min($measure::step_limit, $fast / 40)}]
    spicerun::run dco_range$range [measure::dco_deck $preamble dco_range$range $settings $step $vdd]
    set columns [spicerun::read_table [file join [spicerun::setting dir] dco_range$range.txt]]
    foreach {high low} [measure::setting_frequencies $columns $settings $threshold $measure::cycles] {
        lappend table [list [expr {$high / 1e9}] [expr {$low / 1e9}]]
    }
}

# FINE GAIN
set band_6g4 [dco::nearest_band $table 6.4]
set period [expr {1.0 / ([lindex $table $band_6g4 0] * 1e9)}]
set settings {}
set time $lead
foreach fine $kdco_codes {
    set skip($band_6g4,$fine) [expr {2 * $period}]
    lappend settings [list $band_6g4 $fine $time [expr {$time + 24 * $period}]]
    set time [expr {$time + 24 * $period}]
}
set columns [deck dco_kdco $settings [expr {min($step_limit, $period / 100)}]]
lassign [measure $columns $settings [array get skip] 20] f_low_code f_high_code
set kdco [expr {($f_low_code - $f_high_code) / 1e6 / ([lindex $kdco_codes 1] - [lindex $kdco_codes 0])}]

# SUPPLY POWER
lassign $columns times out supply
lassign [lindex $settings end] band fine start stop
set power [expr {-1e3 * $vdd * [dco::average $times $supply [expr {$start + $skip($band,$fine)}] $stop]}]

# DUTY AT 6.4 GHZ
# Band search may settle in any range that reaches 6.4 GHz, so the duty is
# taken in each, at the band whose fine code for 6.4 GHz lies nearest
# mid-scale. The DCO drives the divider, the mux and the output buffer as the
# macro has them.
set kadra::includes "[spicerun::preamble divider].option rshunt=1e9\n"
set kadra::ring_node $kadra::transistor_ring_node
set duties {}
foreach setting [dco::range_bands $table 6.4 32 $fine_top] {
    lassign $setting band fine
    set deck [kadra::oscillator_deck "DCO duty at band $band fine $fine" $band $fine 16 3n v(dco_out)]
    spicerun::run duty_band$band $deck
    lassign [spicerun::read_table [file join [spicerun::setting dir] osc.txt]] times out
    set frequency [dco::frequency $times $out $threshold 1e-9 3e-9]
    set phases [dco::phases $times $out $threshold 1e-9 3e-9 8]
    lappend duties $phases
    lassign $phases high low duty
    puts [format "band %d fine %d: %.4f GHz, shortest high %.2f ps, shortest low %.2f ps, duty %.2f %%" \
        $band $fine [expr {$frequency / 1e9}] [expr {$high * 1e12}] [expr {$low * 1e12}] $duty]
}
lassign [dco::worst_phases $duties] high_min low_min duty

# FIGURES
set low_ends {}
set high_ends {}
foreach row $table {
    lappend high_ends [lindex $row 0]
    lappend low_ends [lindex $row 1]
}
lassign [dco::overlap $table] overlap worst_band
set out [open [file join [spicerun::setting dir] dco_table.txt] w]
puts $out "# band f_fine0_ghz f_fine511_ghz"
set band 0
foreach row $table {
    puts $out "$band [format %.5f [lindex $row 0]] [format %.5f [lindex $row 1]]"
    incr band
}
close $out
puts "least overlap between bands $worst_band and [expr {$worst_band + 1}]"
spicerun::figure f_min_ghz [format %.4f [tcl::mathfunc::min {*}$low_ends]]
spicerun::figure f_max_ghz [format %.4f [tcl::mathfunc::max {*}$high_ends]]
spicerun::figure overlap_min_pct [format %.2f $overlap]
spicerun::figure band_6g4 $band_6g4
spicerun::figure kdco_mhz_per_lsb [format %.4f $kdco]
spicerun::figure fine_span_pct [format %.3f [dco::fine_span $table $band_6g4]]
spicerun::figure power_mw [format %.4f $power]
spicerun::figure high_min_ps [format %.2f [expr {$high_min * 1e12}]]
spicerun::figure low_min_ps [format %.2f [expr {$low_min * 1e12}]]
spicerun::figure duty_pct [format %.2f $duty]

# BENCH CPU
source [file join [file dirname [file normalize [info script]]] lib cost.tcl]
cost::report
