# Cold start from trim 31 at ss failed in edge search

With the filter pipelined in full cycles, the model bench's cold start from TRIM_RESET = 31 at ss raised cal_fail (`signoff sim signoff/kadra.toml model --corner ss`, lock_cold 5.996 µs as a lower bound, the other three starts at 3.46 to 3.55 µs). The logic bench with the ss parameter set and TRIM_RESET = 31 gave the same failure, 138 cycles into edge search against its limit of twice 68.

Cause: at trim 31 the TDC window at ss is about 84 x 1.8 ps, narrower than a DCO period (156 ps at 6.4 GHz), so one N+1 step can carry DIV from one side of the window to the other. The FLL had left a −0.34 % error (it ends when the code stays saturated for 256 cycles, and a narrow window is crossed less often), and the drift of about 8 ps a cycle took DIV through the window while a step was in flight. Each step now also waits one cycle longer, because the count reaches the sequencer a cycle later, so the search ran out of budget before DIV landed. The first filter passed the same start only because its step timing happened to land DIV in the window.

Fix:
- The sequencer sets the trim to mid-scale, where the trim search starts anyway, when a cold start enters its settle step. Edge search then always runs with the designed window of about 228 ps, wider than a DCO period at every corner.
- The edge search budget is 80 cycles (ten steps of eight cycles) in place of 68.

A code in range that ended the search at once, even with a step in flight, was tried first. The step still in flight then threw DIV out of the window, wide phase lock and edge search handed over to each other six times, and the summed wide-lock budget raised cal_fail, so that change was not kept.
