set here [file dirname [file normalize [info script]]]
source [file join $here lib spicerun.tcl]
source [file join $here lib loopmeasure.tcl]
source [file join $here lib cosim.tcl]
source [file join $here lib tdc.tcl]
source [file join $here lib kadra.tcl]

set target_ghz 6.4
set modulus 16
set trim 16
set cycles 40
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

# PRESET CODES
# The bench stands in for band search and the FLL: it finds the band and fine
# code for the target on the DCO with its real loads, as they would.
lassign [kadra::band_search $target_ghz $modulus] band fine
spicerun::figure preset_band $band
spicerun::figure preset_fine $fine

# PRESET VOLTAGES
set vctrl [tdc::dll_lock_point [spicerun::preamble tdc] $trim]
spicerun::figure preset_vctrl_v [format %.4f $vctrl]
set initial "v(Xana.vctrl)=$vctrl"

# REFERENCE PHASE
set vvp [cosim::build $dir [list BAND_RESET $band FINE_RESET $fine DIVN_RESET $modulus TRIM_RESET $trim]]
set settle 8
set tref0 [kadra::place_reference $vvp $initial $lock_code 30e-12 $settle]

# WHOLE LOOP
# The bias block starts from zero and its mirrors carry large decoupling, so
# REF runs for some cycles with the logic in reset before the filter starts.
set tstart [expr {$tref0 - $settle * $kadra::ref_period}]
set tstop [expr {$tref0 + $cycles * $kadra::ref_period}]
set log [spicerun::run loop [kadra::loop_deck $vvp $tstart [expr {$tref0 - 0.5e-9}] $tstop $initial]]

kadra::loop_figures [file join $dir loop.txt] $cycles $lock_code $settle
kadra::run_statistics $log
spicerun::figure loop_devices [kadra::device_count [kadra::netlist_files $kadra::includes] kadra_analog]
