# Circuit fault ran on the unpatched netlists

The planted trim fault (the line X trim DAC's top-bit mirror drawn with one fin) was not caught in the clean-clone sign-off run at 5726fe1. Its copy ran the model bench at tt, ss and ff, and every corner printed the clean design's trim codes and lock times (lock_trim 16 at tt, lock_cold 2.74 µs), so the faults check failed and CI ended in `SIGNOFF FAIL`.

## Cause

The configuration now simulates the configured netlists in build/netlist, which `make netlist` writes from the leaf descriptions. The patch changed the description and the schematic, but the fault's entry had no build step, so the copy kept the netlists built from the clean sources. The earlier fix for this fault (doc/notes/fault-patch-schematic.md) covered the time when the sign-off command netlisted the schematics itself.

## Fix

The entry runs `build = "make netlist"` on the patched copy. On a copy patched by hand and rebuilt with `make netlist`, build/netlist/tdc_trim.spice carries `N11 bit4 vbiasn vss vss nmos_lvt nfin=1`, and `signoff sim signoff/kadra.toml model` on that copy at tt and at ff found the lock trim on code 31, raised cal_fail in the cold start and missed lock_cold (8.496 µs against 5) and relock (2.497 µs against 2). The sign-off run with the new entry is still to be made. Every circuit fault entry must rebuild what the benches read.
