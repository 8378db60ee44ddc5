set here [file dirname [file normalize [info script]]]
source [file join $here lib spicerun.tcl]
source [file join $here lib linebench.tcl]
source [file join $here lib cost.tcl]

set preamble [spicerun::preamble tdc]
set vdd [spicerun::setting vdd]
set lsb $tdc::step_target
if {![info exists ::env(TDC_WORKERS)]} { set tdc::workers 3 }

# The trim is held at mid-scale, where the sequencer settles the DLL before
# the trim search, so every die's DLL must lock at this code.
set trim 16
spicerun::figure trim_code $trim

# LINE DECKS
set runs [list x x 0 y_slow y 0 y_fast y $vdd]
set jobs {}
foreach {name side vctrl} $runs {
    lappend jobs rise_$name [linebench::rise_deck $preamble $side $trim $vctrl]
    lappend jobs fall_$name [linebench::fall_deck $preamble $side $trim $vctrl]
}
set edges [dict create]
foreach {folder_rise folder_fall} [linebench::run $jobs] {name side vctrl} $runs {
    set rises [dict get [lines::read [file join $folder_rise line_$side.txt] $side] taps]
    set falls [linebench::read_falls [file join $folder_fall fall_$side.txt] $side]
    dict set edges $name [list $rises $falls]
}

# STAGE DELAYS
set taus [dict create]
set worst {0.0 {}}
foreach {name side vctrl} $runs {
    set line [expr {$side eq "x" ? "tau1" : "tau2_[string range $name 2 end]"}]
    foreach edge {rise fall} times [dict get $edges $name] {
        set stages [linebench::stages $times]
        set stage 0
        foreach delay $stages {
            spicerun::figure ${name}_${edge}_stage[incr stage]_ps [format %.3f [expr {$delay * 1e12}]]
        }
        set tau [linebench::mean $stages]
        dict set taus $name $edge $tau
        spicerun::figure ${line}_${edge}_ps [format %.3f [expr {$tau * 1e12}]]
        lassign [linebench::deviation $stages] deviation where
        spicerun::figure ${name}_${edge}_deviation_ps [format %.3f [expr {$deviation * 1e12}]]
        if {$deviation >= [lindex $worst 0]} { set worst [list $deviation "$name $edge stage $where"] }
    }
}

# DLL REACH
set margins {}
foreach edge {rise fall} {
    set tau1 [dict get $taus x $edge]
    set slow [dict get $taus y_slow $edge]
    set fast [dict get $taus y_fast $edge]
    set target [expr {8.0 * $tau1 / 9.0}]
    spicerun::figure tau2_target_${edge}_ps [format %.3f [expr {$target * 1e12}]]
    spicerun::figure dll_span_${edge}_pct [format %.3f [expr {100.0 * ($slow - $fast) / $target}]]
    spicerun::figure dll_slow_end_${edge}_pct [format %.3f [expr {100.0 * ($slow - $target) / $target}]]
    spicerun::figure dll_fast_end_${edge}_pct [format %.3f [expr {100.0 * ($fast - $target) / $target}]]
    lappend margins [linebench::reach $tau1 $slow $fast]
    spicerun::figure dll_reach_${edge}_pct [format %.3f [lindex $margins end]]
}
spicerun::figure dll_reach_pct [format %.3f [tcl::mathfunc::min {*}$margins]]

# STAGE DEVIATION
lassign $worst deviation where
puts "stage deviation: largest at $where"
spicerun::figure stage_deviation_ps [format %.3f [expr {$deviation * 1e12}]]
spicerun::figure stage_deviation_lsb [format %.4f [expr {$deviation / $lsb}]]

# RUN COST
cost::parts $tdc::costs
foreach {name side vctrl} [lrange $runs 0 5] {
    spicerun::figure devices_line_$side [tdc::device_count [linebench::rise_deck $preamble $side $trim $vctrl]]
}
cost::report
