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

set dir [spicerun::folder]
set kadra::includes [spicerun::preamble divider tdc kadra_analog]
set kadra::ring_node $kadra::transistor_ring_node

# PRESET CODES
# The bench stands in for band search and the FLL: it finds the band and fine
# code for the target on the DCO with its real loads, as they would.
lassign [kadra::band_search $target_ghz $modulus] band fine
spicerun::figure preset_band $band
spicerun::figure preset_fine $fine

# DLL LOCK POINT
set vctrl [tdc::dll_lock_point [spicerun::preamble tdc] $trim]
spicerun::figure preset_vctrl_v [format %.4f $vctrl]

# REFERENCE PHASE
set div_edges [kadra::divider_edges $band $fine $modulus 8e-9]
set tref0 [kadra::first_ref_edge $div_edges $lock_code 30e-12 3e-9]

# WHOLE LOOP
set vvp [cosim::build $dir [list BAND_RESET $band FINE_RESET $fine DIVN_RESET $modulus TRIM_RESET $trim]]
set tstop [expr {$tref0 + $cycles * $kadra::ref_period}]
set log [spicerun::run loop [kadra::loop_deck $vvp $tref0 $tstop "v(Xana.Xtdc.vctrl)=$vctrl"]]

kadra::loop_figures [file join $dir loop.txt] $cycles $lock_code
kadra::run_statistics $log
