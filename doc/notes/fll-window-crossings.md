# Frequency lock lost its crossings to its own slips

The first frequency lock gave every code that stayed saturated for four cycles one N±1 step, to bring DIV into the TDC window and measure the slope there. In the logic bench a change from N = 14 to 18 left the loop 1.9 % slow on a band the fine code could not reach, and the FLL ran past twice its budget without a single slope, so cal_fail was raised.

Cause: at that error DIV moves 17 codes a cycle and crosses the window on its own every 54 cycles, giving four or five in-range conversions each time. A slip takes five to seven cycles to show in the code, so one was nearly always in flight when a crossing began, and its jump of 50 to 65 codes carried the code out of the window before two in-range conversions could be paired. The slips also moved with a latency that a fixed wait did not cover (the jump showed at three cycles in one start and seven in another).

Fix: the FLL takes no slips. It measures the slope on the window crossings that the frequency error makes by itself, uses 128-cycle counts to correct errors above 1.6 %, and hands over to edge search once the code has stayed saturated for 256 cycles, which bounds the error below 0.4 %. Edge search and the TDC gain calibration, which do take slips, now wait for an acknowledgement that the DIV domain toggles at the slipped DIV edge, so the code that they read is always the one that shows the step.
