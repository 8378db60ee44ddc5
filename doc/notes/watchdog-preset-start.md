# Reference watchdog too slow in a run started in lock

The transistor benches that start in lock run only about a dozen reference cycles, with REF stopping after six edges. An Icarus run of the co-simulated logic in that order raised no flag before the run ended, and the flag would have come about 15 DIV periods after the loss, far beyond four reference periods.

Cause: the watchdog waits for QUIET DIV samples without a REF edge, and QUIET follows the DIV/REF ratio that it measures over 16 DIV cycles. Until the first measurement it used the safest value, 15, and a dozen cycles never complete one.

Fix: a parameter QUIET_RESET sets the value used before the first measurement. kadra_ctrl sets it to 2 when it is built to start in lock, where DIV runs at the REF rate from the start. The watchdog is also armed only by the first REF edge that it sees after reset, so a DCO that runs before REF starts raises no flag. In the unit bench, with QUIET_RESET at 2, six REF edges and then none give the flag 3.5 periods after the first missing edge.
