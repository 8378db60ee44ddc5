# Cost of the model bench

The model bench measures the blocks at the corner, fits the phase-domain model, runs its noise budget and starts the model from cold. Its decks run two at a time, each in a folder of its own, and the noise measurement and the model's starts run as workers of the bench in the same two slots. The plan allows 10 minutes of one idle core a corner. In the clean-clone sign-off run at 5726fe1 the bench took 17.6, 20.8 and 20.6 wall minutes at tt, ss and ff, with 13 to 14 threads on the 8 cores.

## Decks and workers

| Job | Devices | Needs | ngspice CPU at tt (s) |
|---|---|---|---|
| Line X at trim codes 0, 8, 16, 24 and 31, and the lock trim code where it lies between them, 2 ps (1 ps at ff) | 730 | nothing | 68 |
| Divider delay, 50 DCO periods at 1 ps | 188 | nothing | 40 |
| DCO probe, then the four range decks, 2 ps or less | 87 | nothing | 21 and 248 |
| At the lock trim, one after another: the DLL's lock search on its own deck (four runs), four forced runs of that deck from the fast rail, line X, line Y, seven arbiter decks and the dropout deck | 437, 979, 829, 840 | the lock trim | 130 |
| Noise: unkicked and kicked DCO transients at 1 ps, .noise at 16 bias points, stage noise | 85 | the lock trim and the DCO table | 212 |
| Model starts (cold16 at every corner, cold18, trim0 and trim31 at ss, cold14, trim0 and trim31 at ff) | behavioural | every block | 105 at tt, 276 at ss |

The ngspice CPU is that of run model_after_tt (ss for the starts), read per process while the bench ran, at a load of 4 to 9 threads. The TDC decks at the lock trim run in one worker (measure::line_decks), which replaced three whole-TDC conversions of 358 s at tt; their line at tt is from the run at 7ac9288. The noise needs only the lock codes, which come from the DCO table and the lock trim.

## Where the time went

In the clean-clone run at 5726fe1 the bench ran the block decks first, then the fit, then the noise and the starts side by side. The decks were busy for the time below, summed over both slots, from the times of their files.

| Corner | Block decks (s) | Noise (s) | Starts (s) | Wall (s) | Idle in both slots (s) |
|---|---|---|---|---|---|
| tt | 1,299 | 385 | 130 | 1,056 | 298 |
| ss | 1,587 | 344 | 425 | 1,248 | 140 |
| ff | 1,634 | 316 | 400 | 1,235 | 120 |

The block decks kept both slots busy, apart from 35 to 65 s at each corner. At tt the single start took 130 s while the noise took 385 s, so one slot stood idle for about 4 minutes at the end, and the noise alone set the last 6.4 minutes of the run. At ss and ff the starts and the noise took about the same time, and the bench was bound by the sum of its decks. The longest chain is the DCO table followed by the noise (at tt 555 s and 385 s), and next the DLL conversions followed by the fit and the starts.

## What we changed

- The noise worker is queued as soon as the DCO table and the lock trim are known, and goes ahead of every deck then waiting. The lock codes are taken from the table rounded as the parameter set writes it, so they are the codes the fit reads back. The fit, the phase-step check and the starts follow as soon as the last block deck is read, while the noise may still be running. At tt in model_after_tt the noise started 4.8 minutes into the run and the DLL's last conversion ended at 8.7 minutes. The noise ended at the same time, so cold16 then ran alone for its 2 minutes. At ss and ff both slots stayed busy to within 42 and 11 s of the end.
- The divider deck goes first beside line X, being short and independent. After that the decks that a finished deck queues go ahead of the older ones, so the DCO ranges follow the probe at once and the table is ready for the noise early. A list schedule with the decks' times of model_base_tt, and the noise taken as 265 s, gave 632 s at tt for this order against 698 s with the DLL conversions first.
- The noise transients are as long as the kicks need, which is two clean windows, one window a kick and one after the last, with 2 % in hand for a DCO below 6.4 GHz. They were 10 % longer before. The kick times are unchanged, and a unit test checks that the schedule fits down to 3 % below the target. The bias points for .noise now come from a cycle near 38 ns instead of 42 ns, which moved jitter_dco_ps at tt from 1.1696 to 1.1700 ps and jitter_ps from 1.2493 to 1.2496 ps. At tt the impulse sensitivity, the phase noise and the check kick kept every printed digit.

Decks, steps, lengths, searches and starts are otherwise the same as before.

## What we kept

We tried the following at tt on the lock codes of the clean-clone run (band 58, fine 338, trim 16), each through the same budget with the same loop parameters.

| Noise transients | Transient CPU (s) | ISF floor (rad/fC) | isf_check_pct | jitter_ps |
|---|---|---|---|---|
| 1 ps, 0.2 fC kicks, 10 phases a node (as run before) | 242 in model_base_tt | 0.004 to 0.005 | 2.68 | 1.2492 |
| 1.5 ps | 173 | 0.007 to 0.009 | 15.47 | 1.2840 |
| 2 ps | 115 | 0.011 to 0.015 | 17.47 | 1.3008 |
| 2 ps, 0.4 fC kicks | 111 | 0.006 to 0.008 | 22.22 | 1.2798 |
| 1 ps, every other phase of the run above (6 a node) | none | | | 1.1944 |

The numerical floor of the impulse sensitivity grows with the step and adds to its rms, so 1.5 and 2 ps raised the jitter by 2.8 and 4.1 %. A larger kick lowered the floor, but its check kick of 0.8 fC disagreed with the table by 22 %. Fewer phases a node moved the jitter by 4.4 % the other way, because the interpolated sensitivity misses its peaks. The step, the kick charge and the 44 kicks (10 phases a node and one check a node) therefore stay.

- The divider deck keeps its 1 ps step. At 2 ps the deck of model_base_tt took 4,506 time points instead of 8,405, but the delay moved from 29.16 to 29.57 ps.
- The DLL search keeps three conversions. The settling walk needs the one at the fast rail, and the lock point needs two that bracket it, so a better start could narrow the bracket but not save a conversion.
- The DCO decks and windows stay as they are. The dco bench measures its table on the same decks, and the note on that bench gives the reasons for the 2 ps step, the 1.2 settling periods and the two measured periods.
- The starts keep their 20 ps step and the 100-cycle lock check.
- Line X and the conversions keep 1 ps at ff. With 2 ps and the damped trapezoid (xmu = 0.45) that the loop bench takes, line X at trim 18 ran in 439 time points instead of 864, but its step came out 0.23 % shorter (2.7553 against 2.7617 ps), and the reading of the conversion at 0.585 V stopped on a falling edge that did not come after 61 ps.

The bench is now bound by the sum of its decks at every corner. Its decks took 19, 27 and 30 minutes at tt, ss and ff on a machine carrying 4 to 10 threads, which is 10, 13 and 15 minutes on two slots. The plan's 10 minutes of one idle core a corner cannot be met without fewer or cheaper decks, and every deck above is at the step and length that its figures need.

## Earlier changes

- Line X and the TDC conversions run at a 2 ps step instead of 1 ps, except at ff, where the first conversion at 2 ps stopped on a too-small time step at REF behind its 2 kOhm source. On the same conversion at tt the pump's charge moved by 0.3 %, 9 tau2 on falling edges by 0.07 % and tau1 by 0.15 %. At 3 ps both conversions tried at tt stopped on a too-small time step at REF.
- The noise transients run at 1 ps instead of 0.5 ps. At tt this gave the same impulse sensitivity within 1 % and a jitter of 1.250 ps against 1.249 ps.
- A start ends once its lock flag has stayed up over a whole check interval of 100 reference cycles, checked every 0.25 us from 1 us. After a dropout only intervals that begin after the reference returns count, so the relock is kept. A start that never locks runs to its stop, as the trim fault's do.
- The conversions keep their length of 0.92 of a reference period, because line X's last tap falls at 2.17 to 2.19 ns of the 2.35 ns run at tt. The divider deck keeps 50 DCO periods, because at ss its last averaged edge came at 7.56 ns of the 7.8 ns run.

## Cost now

Runs of `signoff sim signoff/kadra.toml model` on the shared 8-core machine. CPU is user plus system time of the whole bench, and ngspice CPU is the sum over the bench's ngspice processes, read from the process table every 0.5 s. Load is the one-minute load average during the run, which counts the bench's own two runs.

| Run | Corner | ngspice CPU (min) | CPU (min) | Wall (min) | Load |
|---|---|---|---|---|---|
| Clean-clone sign-off run at 5726fe1 | tt / ss / ff | not recorded | not recorded | 17.6 / 20.8 / 20.6 | 13 to 14 threads |
| model_base_tt, at fb34567 | tt | not recorded | 21.0 | 12.1 | 1 to 8 |
| model_after_tt, at 3d45525 | tt | 17.6 | 17.9 | 10.8 | 4 to 9 |
| model_after_ss, at 3d45525 | ss | 24.5 | 25.0 | 13.8 | 4 to 10 |
| model_after_ff, at 3d45525 | ff | 28.5 | 29.1 | 15.3 | 5 to 9 |
| Planted trim fault, fault_model_tt | tt | 21.3 | 21.7 | 12.9 | 6 to 9 |

Every figure that the bench printed in model_after_tt, model_after_ss and model_after_ff is the same as in the clean-clone run, except jitter_dco_ps and jitter_ps at tt (above) and, at ff, dco_pn_10mhz_dbc (-101.86 to -101.87 dBc), jitter_dco_ps (1.3454 to 1.3451 ps) and jitter_ps (1.4398 to 1.4396 ps), all from the later bias points. model_base_tt printed the same figures as the clean-clone run at tt.

The planted trim fault (one fin on the trim DAC's top bit) ran on a second clone at 4c2639c (which only drops unused declarations from 3d45525), patched and rebuilt with `make netlist`. The bench chose lock trim 31 (step 2.7579 ps), the cold start raised cal_fail, ended its trim search on code 31 and never raised the lock flag, so it ran to its stop and lock_cold failed at 8.496 us (relock 2.497 us), as before the change.

The time-out in signoff/kadra.toml is 46 minutes, twice the longest wall time after the change (15.3 minutes at ff) and half as much again, because the load dropped below 8 threads during the runs.
