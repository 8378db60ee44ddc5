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

## Cost after the chains

Runs of `signoff sim signoff/kadra.toml tdc` on the shared machine. CPU is user plus system time of the whole bench. The load is the range of the one-minute load average during the run, which counts the bench's own one or two runs.

| Run | Corner | CPU minutes | Wall minutes | Load |
|---|---|---|---|---|
| Before (tdc_before_tt) | tt | 26.8 | 19.9 | 4.5 to 5.5 |
| Before, clean-clone sign-off run at 67bb450 | tt / ss / ff | not recorded | 37.9 / 42.8 / 36.4 | 9 to 12 threads |
| Chains, search started as before (tdc_after_tt) | tt | 35.0 | 19.7 | 5.8 to 8.3 |
| After (tdc_newton_tt) | tt | 33.8 | 19.0 | 6.9 to 8.3 |
| After (tdc_after_ss) | ss | 28.8 | 15.8 | 1.6 to 8.8 |
| After (tdc_after_ff) | ff | 25.1 | 14.5 | 1.5 to 5.7 |

The same decks took 30 to 50 % more CPU time under the heavier load of the tt runs after the change (the three conversions 465 s against 343 s), so their wall times are not comparable one to one with the run before. At equal CPU time the chains take about three quarters of the old wall time, and the close start saves one whole-TDC conversion at tt and ff and two at ss.

## Operating point and trim search

In the clean-clone sign-off run at 5726fe1 the bench took 46.8 to 51.1 ngspice CPU minutes a corner and 27.4 to 28.0 wall minutes, with 13 to 14 threads on the eight cores. Its parts at tt, in ngspice CPU seconds:

| Part | Runs | Transistors | Time points | CPU s |
|---|---|---|---|---|
| DLL closed from the fast rail, 29 cycles | 1 | 436 | 38,796 | 757 |
| Three conversions | 1 | 1,568 | 7,686 | 660 |
| Forced search on the whole TDC | 2 | 1,568 | 4,764 | 554 |
| DLL closed from the slow rail, 21 cycles | 1 | 436 | 28,068 | 497 |
| Line X trim search | 7 | 730 | 6,048 | 226 |
| Forced search on the closed-loop deck, seed | 4 | 436 | 5,100 | 151 |
| Arbiter offsets | 26 | 101 | 27,794 | 94 |
| Forced search on the closed-loop deck | 3 | 436 | 3,825 | 80 |

### Where the points come from

Every deck runs at its maximum step except just after the source breakpoints (line X at tt, for one, takes 844 of its 864 steps at 1 ps). The three conversions have no fourth `.tran` argument, so ngspice takes the 1 ps print step as the maximum step, and 7,546 of their 7,686 steps are exactly 1 ps. The other 139 are the short steps that follow the 24 pulse corners of REF and DIV. The edges of the 1,568 transistors never shorten the step, because the truncation-error control allows more than the maximum step on them. On one forced cycle of the closed-loop deck at tt (trim 16, vctrl 0.40173 V) trtol=1 gave the same waveform to the last digit at 1.9 ps. With trtol=1 and a 10 ps maximum step the same cycle stopped with "Timestep too small" on start_x at 0.42 ns, so a step that follows the edges is not available from the truncation-error control.

The step itself is not converged on the closed-loop deck. The same forced cycle at 1 ps gave 9 tau2 on falling edges 0.32 ps shorter than at 1.9 ps (198.57 against 198.90 ps), a falling-edge error of -0.188 against -0.256 ps and a net charge of -0.27 against +1.62 aC. The rows that use the closed-loop deck compare it only with itself (the rail gap, and the settled control against the forced search on the same deck), so we left its step at 1.9 ps, but no coarser step should be taken for it either.

### What we changed

- The whole TDC's decks (the forced search and the three conversions) now go straight to source stepping for their operating point (`gminsteps=0`, set by the bench through tdc::conversion_source_stepping). Dynamic and then true gmin stepping failed on the whole TDC at every corner before source stepping succeeded, and cost about 40 s of CPU a deck, a quarter of a forced conversion. Run to 20 ps at tt, the operating point took 51.3 CPU seconds as before and 9.6 s with source stepping alone. The printed operating points agree with those of the sign-off run's forced_1 to 4, 2 and 5 uV at tt, ss and ff. A whole forced conversion at tt took 140.0 s against 186.3 s run beside it, with the same points, tap times within 0.04 fs, the same code and a speed error 1.6e-5 apart.
- The line X trim search still runs both end codes side by side, then interpolates in 1/tau1 between the ends of its bracket instead of halving it (tdc::interpolate_code), because tau1 falls nearly as the inverse of the trim DAC's current. It returns the same code as the bisection, the largest code whose tau1 is at least 9 steps and then the nearer of it and the next. On the sign-off run's tau1 values it takes 4, 5 and 4 runs at tt, ss and ff against 7. The presets' search without the end codes still bisects.
- The closed-loop deck keeps its own operating point search. Source stepping alone took 2 s there against 9 s, but the run took the same 21 s of CPU in all.
- The device counts go through kadra::device_count and kadra::netlist_files. The deck's own instance lines are put in a subcircuit of their own for it, and the counts are unchanged.

### Figures

After is the run tdc_cut_tt at tt, tdc_cut_ss at ss and tdc_cut_ff at ff, and before is the sign-off run at 5726fe1 at the same corner. Every figure that the bench prints kept its last digit at every corner, apart from the cost lines and one figure at ff: the ratio error read 0.8842 ps against 0.8841 ps (signed and unsigned), and it stays above its limit of 0.6 ps as before. The trim search picked codes 16, 9 and 18 as before, in 4, 5 and 4 runs. The time points of every other part are unchanged.

### What we did not change

- The closed-loop runs end once the last 2 keep + margin falling-edge errors (10 cycles) lie in the band. A shorter test ends too early at ss, where the error still drifts by 0.01 ps a cycle after it enters the band. On the sign-off run's errors, keep 2 with no margin would have ended the fast-rail run at cycle 28 and reported settling at cycle 25 instead of 27.
- The seed search on the closed-loop deck finds the same lock point as the search from the settled control (3 uV apart at every corner), but its sensitivity over 0.40 to 0.41 V is 4 to 7 % smaller. Taken with the seed alone, the lock distance would read 0.0375, 0.0893 and 0.0435 LSB against 0.0381, 0.0946 and 0.0476 at tt, ss and ff, so the second search stays.
- Running the three conversions at the second point of the whole TDC's search would save one conversion, but that point lies up to 61 uV (0.04 ps of 9 tau2) from the lock point, and the ratio error at ff is already above its limit. The conversions stay at the secant's lock point.
- A forced conversion cannot be much shorter, since X16 falls at 2.18 ns at tt against the stop at 2.35 ns.
- The offset searches need their 13 runs each (both ends and 11 halvings from 20 ps to 0.02 ps) and cost 3 % of the bench.
- One worker runs the same decks, so it does not lower the CPU time, and its wall time grows toward the sum of the runs (about 30 minutes at tt). The bench kept two workers in this pass. See "One worker in the sign-off run" below for the later change.

### Cost after the second pass

Runs of `signoff sim signoff/kadra.toml tdc` on the shared machine, two workers. Bench CPU is user plus system time of the whole `signoff sim` process tree, and the load is the range of the one-minute load average, which counts the bench's own runs (8 on average in the runs after).

| Run | Corner | ngspice CPU minutes | Bench CPU minutes | Wall minutes | Load |
|---|---|---|---|---|---|
| Before, sign-off run at 5726fe1 | tt | 50.30 | not recorded | 27.4 | 13 to 14 threads |
| Before, sign-off run at 5726fe1 | ss | 52.44 | not recorded | 28.0 | 13 to 14 threads |
| Before, sign-off run at 5726fe1 | ff | 48.42 | not recorded | 27.6 | 13 to 14 threads |
| Before, code at fb34567 (tdc_base_tt) | tt | 33.95 | 33.1 | 18.5 | 2.1 to 6.5 |
| After (tdc_cut_tt) | tt | 29.66 | 28.9 | 15.6 | 5.2 to 9.3 |
| After (tdc_cut_ss) | ss | 34.31 | 33.5 | 20.0 | 4.5 to 9.6 |
| After (tdc_cut_ff) | ff | 31.75 | 31.2 | 16.9 | 5.2 to 9.4 |

Most of the drop from the sign-off run comes from the lighter load, since the unchanged closed-loop runs took 33 and 38 % less CPU time at tt as well. Against tdc_base_tt, the bench before the change run on the same machine an hour later under a lighter load (5 on average against 8), the bench took 4.3 fewer ngspice minutes (13 %) and 2.9 fewer wall minutes at tt: the forced search 267 s against 389 s, the three conversions 395 s against 452 s and the trim search 103 s against 153 s. tdc_base_tt printed the same figures as the sign-off run. The bench's time-out stays at 60 minutes, three times the longest wall time after the change.

The closed-loop deck now takes more than half of the bench's CPU time (945 of 1,780 s at tt in tdc_cut_tt), its length set by the DLL's settling and its step by accuracy. The bench cannot come down to 15 minutes of one idle core a corner without a faster DLL loop or a coarser closed-loop step, and the figures above do not allow the coarser step.

## One worker in the sign-off run

The sign-off run starts the dco, tdc and model benches first, eight runs on the eight cores, and the whole-loop benches only as those end. With two workers in each tdc run and each model run, 13 to 14 threads shared the cores for the first half hour of the run at 5726fe1, so the dco and model runs, whose ends free the slots for the loop at tt, ss and ff, took up to 1.6 times their single-run wall time. The loop at ff started at minute 19 and ended the benches at minute 72.

The bench now runs one worker by default (TDC_WORKERS raises it). Its chains are unchanged and take turns on the one worker. We estimated the schedule with each run's wall time from the single runs above and the model and dco runs, sharing the cores in proportion to threads: the loop at ff starts at about minute 14 instead of 18, and the benches end about 4 minutes sooner, while the tdc runs end later but still some 20 minutes before the loop at ff. The time-out is 100 minutes, twice the 50 that one worker could take at the sign-off run's load.
