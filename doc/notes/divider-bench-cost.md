# Cost of the divider bench

The divider bench runs three checks on the divider (182 transistors) with the next stage's inverter as its load. A sequence deck at 6.4 GHz, driven by a stand-in with dco_out's duty, gives div_errors and the power figure. A bisection at N = 14 gives div_fmax_ghz. At the DCO's lowest frequency (band 0, fine 511) the DCO itself drives the divider, first in a short probe that gives its period and then in a counting deck that gives fmin_errors. In the clean-clone sign-off run at 5726fe1 the bench took 18.6, 22.2 and 20.3 wall minutes at tt, ss and ff (9.4 to 11.4 in the run at 67bb450, at a lower load), against a plan of 6 minutes of one idle core a corner.

## Where the time went

Every deck runs at its maximum step nearly all the time (2 ps at 6.4 GHz and at the lowest frequency, 1 ps at ff there, a fiftieth of the input period in the bisection), so its cost is its transistors times its simulated length. Points are from the clean-clone sign-off run at 5726fe1 at tt. Minutes are from deck to log in the run div_tt_before (the bench as it was, at tt, load 7.6 to 9.5).

| Deck (tt, before) | Transistors | Simulated | Time points | Minutes |
|---|---|---|---|---|
| Sequence, 30 moduli plus 20 cycles | 184 | 492 input cycles, 76.9 ns | 43,828 | 4.2 |
| Bisection, 6 tries of 9 periods of 14 | 184 | 126 input cycles each | 7,838 each | 5.4 |
| Lowest-frequency probe | 349 | 3.5 ns | 1,765 | 0.5 |
| Lowest-frequency count, 7 moduli plus 20 cycles | 349 | 132 DCO cycles, 45.7 ns | 22,892 | 6.2 |

The bench took 15.6 CPU minutes and 16.2 wall minutes in that run. At ss the lowest-frequency deck is the largest part, because the DCO's period there is 557 ps (36,787 points in the sign-off run).

What the figures need was less than what ran:

- The sequence deck dropped three start-up periods, though only the first is ever wrong (4 input cycles at tt and ff; at ss the first edge comes 16 cycles into the run and the first period is a full 16). Each constant modulus ran for four periods, where the period that loads it and one held period check it. The tail 15 15 15 16 repeats transitions that the 15-16-15 and 16-15-16 patterns already hold.
- In the bisection a divider that fails stops toggling within its first two output edges, at every corner, and one that passes repeats 14 from its second period on. Nine periods, five of them checked, showed nothing that three do not. The sixth try halved the bracket from 0.74 to 0.37 GHz, while the figures lie 2.7 GHz or more above the row's 14 GHz and the bracket's passing end is the one reported.
- The lowest-frequency deck dropped two start-up periods, though its first period held 16 DCO cycles at every corner, and carried the whole mux for a load on the DCO's output of ten gates. Its other 72 transistors were a fifth of the deck.

## What we changed

- Sequence: 16 16, 14 14, 16 16 16 16, 18 18, 15 15 16 15 15, 16 16 15 16 16, with only the first period taken as start-up. The four periods at 16 stay for the power figure. The deck fell from 492 to 335 input cycles (29,849 points).
- Bisection: it stops once the bracket is no wider than 0.75 GHz and lies wholly on one side of 14 GHz (divider::search_done), at most eight tries, which is five tries unless the edge lies near 14 GHz. Each try is six periods of 14, and the last three periods after the start-up period must be 14 each. The first edge comes up to 15 input cycles into the run at ss, which sets the sixth period.
- Lowest frequency: moduli 16 16 18 18 14 with one start-up period, so 16, both periods at 18 and 14 are checked. The deck fell from 132 to 102 DCO cycles.
- The mux in the lowest-frequency decks is replaced by five inverters whose gates match those on the mux's dco pin (pull-ups of two fins, pull-downs of two, two, two, two and four fins). The decks carry 277 transistors instead of 349. The .ic on the mux's latches went with it.
- Every deck prints its analysis time (`rusage time`).

The steps, the stand-in, the probe and the quarter-period tolerance on every period are unchanged. A 3 ps step on the sequence deck stopped on a too-small time step at 0.19 ns at ff, with the damped trapezoid, so the deck keeps 2 ps.

## Figures before and after

Before is the clean-clone sign-off run at 5726fe1 at every corner, and div_tt_before (the bench as it was) gave the same figures at tt. After is div_tt_b, div_ss_a and div_ff_a at 07b9bda.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| div_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| div_fmax_ghz | 22.62 | 22.62 | 16.73 | 16.73 | 28.89 | 28.52 |
| div_power_mw | 0.0203 | 0.0203 | 0.0182 | 0.0182 | 0.0247 | 0.0247 |
| fmin_ghz | 2.8858 | 2.8858 | 1.7951 | 1.7952 | 4.9295 | 4.9295 |
| fmin_errors | 0 | 0 | 0 | 0 | 0 | 0 |

Every try that both searches ran passed or failed alike. At ff the search now stops at the bracket 28.52 to 29.26 GHz, where the sixth try had passed 28.89. The gate load moved the DCO's lowest frequency by 0.006 % at ss and by less than the last digit at tt and ff. The DCO cycles per DIV period at the lowest frequency were 16 18 18 14 at ss and 16 18 18 14 14 at tt and ff, each equal to its modulus.

## Cost now

Runs of `signoff sim signoff/kadra.toml divider` on the shared 8-core machine. CPU is user plus system time of the whole bench, and ngspice is the sum of the analysis times that the decks print, which came out up to 4 % above the bench's CPU time in these runs. Load is the range of the one-minute load average during the run, which counts the run itself. The runs div_tt_before and div_tt_b ran side by side.

| Run | Corner | ngspice (min) | CPU (min) | Wall (min) | Load |
|---|---|---|---|---|---|
| Clean-clone sign-off run at 5726fe1 | tt / ss / ff | not recorded | not recorded | 18.6 / 22.2 / 20.3 | not recorded |
| div_tt_before | tt | not recorded | 15.6 | 16.2 | 7.6 to 9.5 |
| div_tt_b | tt | 8.7 | 8.4 | 8.9 | 7.7 to 9.5 |
| div_ss_a | ss | 10.4 | 10.1 | 10.6 | 6.6 to 9.2 |
| div_ff_a | ff | 8.8 | 8.6 | 9.1 | 7.1 to 9.2 |
| div_tt_c, at 6cb21ef | tt | 10.0 | 10.0 | 10.3 | 6.6 to 9.4 |

The ngspice minutes of each part after the change:

| Deck (after) | tt (min) | ss (min) | ff (min) |
|---|---|---|---|
| Sequence | 2.9 | 2.8 | 2.2 |
| Bisection, five tries | 2.2 | 2.8 | 2.8 |
| Lowest-frequency probe | 0.4 | 0.5 | 0.6 |
| Lowest-frequency count | 3.3 | 4.3 | 3.2 |

At tt the bench cost 46 % less CPU than before, in two runs side by side. The run div_tt_c, with only comments changed since 07b9bda, gave the same figures. At about 1.4 times the idle cost per point at this load, the bench comes to 6 to 7.5 minutes of one idle core a corner, still above the plan's 6. The largest part left is the lowest-frequency count at ss, 28,431 points at 2 ps on 277 transistors. The time-out in signoff/kadra.toml is 35 minutes, 3.3 times the longest wall time after the change, with room for runs at a higher load than these.
