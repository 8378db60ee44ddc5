# Cost of the clkmux bench

The clkmux bench runs one transient of the mux (82 transistors) and the output buffer (8) between a 6.4 GHz stand-in with dco_out's duty and a 400 MHz REF. Four bypass requests, spread over the reference period and the DCO period, switch the mux to REF and back, and each dwell ends in a check window of 2.5 reference periods. The shortest CLK_OUT phase over all switches gives clkmux_phase, the checks give clkmux_switch, and the power comes from one reference period in DCO mode before the first request. In the clean-clone sign-off run at 5726fe1 the bench took 6.3, 8.5 and 7.5 wall minutes at tt, ss and ff, against a plan of 3 minutes of one idle core a corner.

## Where the time went

The deck ran 127.5 ns at a 1 ps maximum step (137,759 time points at tt, 139,389 at ss, 140,195 at ff), so nearly every point was the step limit. Each dwell lasted six reference periods (15 ns). The switch completes within 2.4 reference periods of the request (the first edge of the new clock comes 3.2 to 6.0 ns after it at every corner), so the check window started 2.8 ns after the switch at worst, and one reference period of that margin can go.

## What we changed

- The maximum step is 2 ps. The deck ran at every corner without a too-small time step, with the plain trapezoid as before.
- Each dwell lasts five reference periods. The requests keep their phases against REF and the stand-in, because the dwell is still a whole number of both periods. The check window now starts 0.25 to 0.28 ns after the first edge of the new clock in the slowest switch, at every corner.

The deck is 107.5 ns long and takes 61,810 points at every corner.

## Figures before and after

Before is the clean-clone sign-off run at 5726fe1, and mux_tt_before (the bench as it was) gave the same figures at tt. After is mux_tt_a, mux_ss_a and mux_ff_a at 07b9bda.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| mux_min_phase_ps | 75.88 | 75.85 | 74.00 | 73.98 | 72.66 | 72.62 |
| mux_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| mux_power_mw | 0.1997 | 0.1998 | 0.1754 | 0.1755 | 0.2270 | 0.2272 |

The shortest phase moved by 0.02 to 0.04 ps, all of it from the step, since every switch lands on the same edges of both clocks as before. The state changed at the same times after each request as in the runs before, within 1 ps.

## Cost now

Runs of `signoff sim signoff/kadra.toml clkmux` on the shared 8-core machine. CPU is user plus system time of the whole bench, and ngspice is the analysis time that the deck prints. Load is the range of the one-minute load average during the run, which counts the run itself.

| Run | Corner | ngspice (min) | CPU (min) | Wall (min) | Load |
|---|---|---|---|---|---|
| Clean-clone sign-off run at 5726fe1 | tt / ss / ff | not recorded | not recorded | 6.3 / 8.5 / 7.5 | not recorded |
| mux_tt_before, the bench as it was | tt | not recorded | 6.5 | 6.6 | 5.2 to 9.3 |
| mux_tt_a | tt | 3.1 | 3.1 | 3.2 | 5.3 to 7.4 |
| mux_ss_a | ss | 3.5 | 3.5 | 3.7 | 8.2 to 9.1 |
| mux_ff_a | ff | 3.1 | 3.1 | 3.2 | 7.2 to 8.3 |

At tt the bench now costs 51 % less CPU than before. At about 1.4 times the idle cost per point at this load, the bench comes to about 2.2 to 2.5 minutes of one idle core a corner. The time-out in signoff/kadra.toml is 12 minutes, 3.3 times the longest wall time after the change, with room for runs at a higher load than these.
