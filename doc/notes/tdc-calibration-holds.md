# TDC gain calibration lost the loop on its own steps

With the model's parameter sets at tt and ss, the TDC gain calibration raised cal_fail in some starts: cold start at tt with N = 18, and a start whose band search had been interrupted by a 1 µs dropout. The code ran to 84, FINE went to 0, the integrator followed it to the end of its range, and the sequencer handed the band over in the middle of the calibration.

Causes, in the order they showed:

- A trim step moves line X at once, while the DLL takes line Y after it over about a fifth of dll_settle_ns (212.5 ns at tt, 312.5 ns at ss). A step from code 16 to 24 shortens τ1 by 12 %, and until line Y follows, 9·τ1 − 8·τ2 is close to zero, so every threshold collapses and the code reads 84. The phase loop acted on those codes at full gain.
- Each hold froze FINE at its last value, which carries the proportional term of the last code. A code of 0 at target 12 left FINE 35 LSB high, and the phase moved 1.7 codes a cycle while the filter was held, so the swing of the N+1 and N−1 steps was measured on a moving phase.
- Moving the target between 42 and 12 in one step kicked FINE by 30 codes times K_P·M, which is several hundred LSB in the wide gear, and FINE saturated.
- The band hand-over during acquisition watched FINE, so such a kick counted as a FINE pinned at an end.

Fixes: the filter holds for the first half of the DLL settling after every trim step; every hold starts with FINE preset to the integrator; a measurement starts only with the code between 4 and 40; the target moves one code a cycle, and wide phase lock starts its target at the code that edge search found; the hand-over watches the integrator. The settle step and the wait after a trim step are now set from the measured DLL settling (SETTLE_CYCLES = 160, the trim wait two fifths of it), so the calibration takes about 500 cycles against the plan's 320, still inside the 640 at which cal_fail is raised.
