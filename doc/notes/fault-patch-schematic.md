# Circuit fault patch missed the schematic

The planted trim fault (the line X trim DAC's top-bit mirror drawn with one fin) was not caught in the clean-clone sign-off run at 9206e25: the model bench at every corner printed the same trim table and lock times as the unpatched design.

## Cause

The patch changed the cell's Tcl description in xschem/cells, from which `make netlist` generates the schematic. The sign-off command netlists the xschem schematic itself and does not run the generator, so the patched copy still carried sixteen fins. A run by hand before had passed because it ran `make netlist` on the copy.

## Fix

The patch now changes the description and the generated schematic together. On a patched copy, `signoff sim signoff/kadra.toml model --corner tt` then measured 3.91 ps at trim 16, ended the trim search on code 31, raised cal_fail and missed lock_cold (8.496 µs against 5). A planted fault in any leaf must carry both files.
