# Cost of the tdc bench

The tdc bench finds line X's trim, closes the DLL from both rails on its own loop deck, searches the forced lock point on that deck and on the whole TDC, runs three conversions at the whole TDC's lock point and searches the two arbiter offsets. In the clean-clone sign-off run at 67bb450 it took 37.9, 42.8 and 36.4 wall minutes at tt, ss and ff, against a plan of 15 minutes of one idle core a corner.

## Where the time went

The bench as it was, run with `signoff sim` at tt on the shared machine (run tdc_before_tt, a load average of 4.5 to 5.5 with the bench's own one or two runs in it). The ngspice minutes of the DLL runs are their own CPU time. For the other decks they are the time from deck to log, one run a core. Transistors are counted through the subcircuits of each deck.

| Part | Runs | Transistors | Time points | ngspice minutes | Minutes from the start |
|---|---|---|---|---|---|
| Line X trim search | 7 | 730 | 6,048 | 2.1 | 0 to 2.1 |
| DLL closed from the fast rail, 29 cycles | 1 | 436 | 38,796 | 6.4 | 2.1 to 8.5 |
| DLL closed from the slow rail, 21 cycles | 1 | 436 | 28,068 | 5.1 | 2.1 to 7.2 |
| Forced search on the closed-loop deck | 3 | 436 | 3,825 | 0.6 | 8.5 to 9.2 |
| Forced search on the whole TDC | 3 | 1,568 | 7,146 | 5.9 | 9.2 to 13.1 |
| Three conversions | 1 | 1,568 | 7,686 | 5.7 | 13.1 to 18.8 |
| Arbiter offsets | 26 | 101 | 27,794 | 1.0 | 18.8 to 19.8 |

The bench took 26.8 CPU minutes (user and system) and 19.9 wall minutes. Every deck runs at its maximum step nearly all the time (1,338 points a reference cycle at 1.9 ps on the loop deck, 2,382 points for 0.92 of a cycle at 1 ps on the whole TDC), so the points follow the simulated length. The DLL runs are 43 % of the CPU time and the whole TDC's decks 44 %. For about 12 of its 20 minutes the bench ran one deck at a time: the trim search, the closed-loop deck's search, the third point of the whole TDC's search, the three conversions and the offsets. The whole TDC's search needed a third point because its second lay 5 mV below the first, and the secant through that far point missed the zero by 81 µV at tt (a fourth point at ss).

## What we changed

- The bench runs its decks in chains that share the two workers (tdc::run_chains). One chain closes the DLL from the fast rail, runs the closed-loop deck's search from the settled control as before, then closes the DLL from the slow rail. The other, the lock chain, runs a forced search on the closed-loop deck from 0.40 V, the whole TDC's search from its result, then the three conversions beside the offset searches.
- The whole TDC's search starts from one conversion at that lock point and a second where the slope of the speed error on the closed-loop deck, between its last two evaluations, puts the zero (tdc::forced_lock_near). The second point landed 61, 42 and 11 µV from the zero at tt, ss and ff, and the secant through the two close points is taken without a third conversion. The sensitivity of 9 tau2 is now taken over the span of the two points (0.41 mV at tt) instead of 5 mV.
- The trim search runs both end codes side by side, then bisects as before.
- Every deck that the bench runs reports its time points and CPU time (`rusage`). The bench prints them per part (cost_PART_runs, cost_PART_points, cost_PART_cpu_s and the sum ngspice_cpu_min) with the transistors of each kind of deck (devices_line_x, devices_dll_loop, devices_conversion, devices_offset).

The steps, the length of every transient, the settling test of the closed-loop runs and the number of conversions are unchanged. tdc::trim_search, tdc::dll_lock_point and the procs that the model bench uses give the same results as before, and their decks now carry a `rusage` line. The trim search with its end codes side by side picked the same code and tau1 at every corner, and tdc::dll_lock_point at tt (trim 16, from 0.40 V, through benches/lib/dll_point.tcl) gave 0.4014107629618914 V with the code before and after the change.

## Figures that moved

Before is tdc_before_tt at tt and the clean-clone sign-off run at 67bb450 at ss and ff (the same bench and circuits). Every other figure kept its last digit at every corner, the step, range, reset margin, rail gap, lock distance and DLL settling among them.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| ratio_error_ps | 0.2851 | 0.2957 | 0.3792 | 0.3800 | 0.8841 | 0.8841 |
| inl_nominal_lsb | 0.0561 | 0.0578 | 0.0443 | 0.0444 | 0.2258 | 0.2258 |
| arbiter_offset_ps | 1.453 | 1.456 | 1.692 | 1.693 | 1.319 | 1.319 |
| dll_deck_offset_lsb | 0.1171 | 0.1214 | 0.1553 | 0.1553 | 0.1113 | 0.1126 |
| line_y_sensitivity_ps_per_mv | -0.7153 | -0.7174 | -0.4913 | -0.4903 | -0.8868 | -0.8974 |
| dll_evaluations | 3 | 2 | 4 | 2 | 3 | 2 |

The first four follow the whole TDC's lock point. At tt it moved from 0.4014287 to 0.4014135 V. The zero interpolated between the conversions at 0.4013320 V (the old third point) and 0.4014740 V (the new second) is 0.4014131 V, so the old lock point lay 15.6 µV off, inside its 100 µV tolerance, and the new one 0.4 µV. At ss the two lock points lie 1.8 µV apart and at ff 0.01 µV. A run at tt with the chains alone, the search started as before, kept every figure to its last digit except ratio_error_ps, inl_nominal_lsb and dll_deck_offset_lsb, which moved by one in the last digit from a start 3 µV away.

## What we tried and left

A larger step on the closed-loop deck would cut the DLL runs, the largest part. On one forced cycle at tt (trim 16, vctrl 0.4019 V) a 2.5 ps step took 23 % fewer transient iterations than 1.9 ps and a 3 ps step 34 % fewer, but 9 tau2 on falling edges moved by +0.28 and +0.61 ps and the falling-edge error by -0.11 and -0.15 ps. That would move the closed-loop deck's lock point against the whole TDC's by about 0.15 mV, so the step stays at 1.9 ps. The whole TDC's decks keep 1 ps, because the model bench measured tau1 0.15 % longer at 2 ps, which is 0.3 ps of 8 tau1 in the ratio error.

## Cost now

Runs of `signoff sim signoff/kadra.toml tdc` on the shared machine. CPU is user plus system time of the whole bench. The load is the range of the one-minute load average during the run, which counts the bench's own one or two runs.

| Run | Corner | CPU minutes | Wall minutes | Load |
|---|---|---|---|---|
| Before (tdc_before_tt) | tt | 26.8 | 19.9 | 4.5 to 5.5 |
| Before, clean-clone sign-off run at 67bb450 | tt / ss / ff | not recorded | 37.9 / 42.8 / 36.4 | 9 to 12 threads |
| Chains, search started as before (tdc_after_tt) | tt | 35.0 | 19.7 | 5.8 to 8.3 |
| After (tdc_newton_tt) | tt | 33.8 | 19.0 | 6.9 to 8.3 |
| After (tdc_after_ss) | ss | 28.8 | 15.8 | 1.6 to 8.8 |
| After (tdc_after_ff) | ff | 25.1 | 14.5 | 1.5 to 5.7 |

The same decks took 30 to 50 % more CPU time under the heavier load of the tt runs after the change (the three conversions 465 s against 343 s), so their wall times are not comparable one to one with the run before. At equal CPU time the chains take about three quarters of the old wall time, and the close start saves one whole-TDC conversion at tt and ff and two at ss. The bench's time-out is 60 minutes, over twice the longest run after the change with a third added for a busier machine. The bench still needs about 25 CPU minutes of an idle core a corner against the plan's 15, because the two DLL runs alone take 11.5 of them at 1.9 ps.
