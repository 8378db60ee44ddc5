set here [file dirname [file normalize [info script]]]
source [file join $here lib spicerun.tcl]
source [file join $here lib loopmeasure.tcl]
source [file join $here lib cosim.tcl]
source [file join $here lib kadra.tcl]

set target_ghz 6.4
set modulus 16
set trim 16
set cycles 30
set lock_code 42

# The whole loop takes over 30 minutes a corner, so at ss and ff the two
# shorter runs that the specification allows stand in its place, and those
# are not built yet.
if {[spicerun::setting corner] ne "tt"} {
    puts stderr "loop: the whole-loop run is made at tt only; the two runs that stand in for it at [spicerun::setting corner] are not built yet"
    exit 1
}

set dir [spicerun::folder]
set kadra::includes "[spicerun::preamble divider tdc kadra_analog].option rshunt=1e9\n"
set kadra::ring_node $kadra::transistor_ring_node

# PRESET CODES AND VOLTAGES
# The bench stands in for band search and the FLL: it finds the band and fine
# code for the target on the DCO with its real loads, as they would. The DLL's
# lock point does not depend on them, so it is searched meanwhile by a second
# worker in a folder of its own.
set ::env(SIGNOFF_DIR) [file join $dir dll]
set worker [open "|[list tclsh [file join $here lib dll_point.tcl] $trim] 2>@1" r]
set ::env(SIGNOFF_DIR) $dir

if {[catch {kadra::band_search $target_ghz $modulus} found]} {
    catch {exec kill {*}[pid $worker]}
    error $found
}
lassign $found band fine
spicerun::figure preset_band $band
spicerun::figure preset_fine $fine

set answer [read $worker]
if {[catch {close $worker} message]} { error "DLL lock point search failed: $answer $message" }
set vctrl [lindex [split [string trim $answer] \n] end]
spicerun::figure preset_vctrl_v [format %.4f $vctrl]

# The loop starts from the macro's operating point at the preset codes, with
# the DLL control at its lock point.
set initial "v(Xana.vctrl)=$vctrl"
set start [kadra::operating_point $band $fine $modulus $trim $initial]

# REFERENCE PHASE
# The first conversion after the start reads no code, so REF runs two cycles
# with the logic in reset before the filter acts.
set vvp [cosim::build $dir [list BAND_RESET $band FINE_RESET $fine DIVN_RESET $modulus TRIM_RESET $trim]]
set settle 2
set tref0 [kadra::place_reference $vvp $initial $lock_code 30e-12 $settle $start]

# WHOLE LOOP
set tstart [expr {$tref0 - $settle * $kadra::ref_period}]
set tstop [expr {$tref0 + $cycles * $kadra::ref_period}]
set deck [kadra::loop_deck $vvp $tstart [expr {$tref0 - 0.5e-9}] $tstop $initial loop $start]
set log [spicerun::run loop $deck]

kadra::loop_figures [file join $dir loop.txt] $cycles $lock_code $settle
kadra::run_statistics $log
spicerun::figure loop_devices [kadra::device_count [kadra::netlist_files $kadra::includes] kadra_analog]
