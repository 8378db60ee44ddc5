# The whole loop short of code 42 at ss and ff

With the full-overdrive TDC the whole transistor loop locked at tt (22.5 ns) but not at ss or ff: its phase error stayed within 2 TDC steps of code 42's lag, which the worker measures beside the run (116.2 ps at ss, 116.0 ps at ff), for only 12 of the last 16 cycles at ss and 1 of 16 at ff, so the loop bench stopped before its other figures (single loop runs at 0c266e8, the runs that made the preset table).

## What we saw

From the 30 ps phase error the loop came down from code 52 to code 41 by cycle 14 at every corner, its captured codes within a step of the lag over 2.75 ps throughout. It then sat on code 41 (at ff on 40 from cycle 25 and back to 41 at cycle 29), with FINE back at the preset's (tt 351 against 352, ss 244 to 246 against 244, ff 376 to 379 against 378). The lag at ff settled at 110.0 to 111.3 ps and at ss at 110.6 to 113.0 ps, 1.7 to 2.2 steps below the reference; at tt it settled at 112.3 to 113.5 ps against 116.3, 1.03 steps short at the last cycle. The run at 9e8e28a ended 0.78 to 0.98 steps short at ss and ff (Design review of the KADRA plan, E5).

In the loop the DLL's control settled 7.5, 16.5 and 12 mV below the preset's forced lock point, as the tdc bench's closed runs do (9.5 and 13 mV below at tt and ss); at 0.023 to 0.025 ps of nine tau2 a millivolt that moves nine tau2 by at most 0.4 ps, so it does not explain the two steps.

## Cause, as far as read

A loop held on code 41 with FINE at the frequency-matching code is the integrator's slow tail that E5 describes (one FINE step every 15 cycles at K_I = 70/1024): the proportional path's share of the error must unwind through the integrator before the code reaches 42. Why the tail ends deeper with the new TDC than with the starved one was not looked into.

## Fix, not made yet

E5's own fix (the residual judged as a project row, the worker's DIV edge like the loop's) comes with the margins work; whether the loop needs more cycles, a different gear or a different start is to be found there. Until then lock_corners and the loop rows at ss and ff stand in signoff/pending.
