# Cost of the model bench

The model bench measures the blocks at the corner, fits the phase-domain model, runs its noise budget and starts the model from cold. In the clean-clone sign-off run it took 34.7, 42.8 and 38.7 wall minutes at tt, ss and ff, against a plan of 15 CPU minutes a corner. Every deck ran in turn, and at tt the time went on the DCO table (about 6.4 minutes), line X (3), three TDC conversions for the DLL (12), the divider (0.7), the noise runs (9) and the model's starts (3.5).

## Where the time goes

At tt, in the run model_before_tt at 7ac0c2b, the bench's ngspice decks took about 16.1 CPU minutes of the bench's 16.8, split as below. The three conversions and the DCO table are 60 % of it.

| Runs (tt) | Devices | Time points each | ngspice CPU (s) |
|---|---|---|---|
| Three TDC conversions for the DLL, 2.35 ns each | 1,568 | 1,205 | 332 |
| DCO probe and four range decks | 87 | 8,106 probe, 110,000 in all | 274 |
| Noise: unkicked and kicked DCO transients, then .noise | 85 | 42,500 | 173 |
| Cold start with the dropout (cold16) | behavioural | | 98 |
| Line X at five trim codes | 730 | 439 | about 50 |
| Divider delay, 50 DCO periods | 188 | 8,405 | 41 |

## What we changed

- Decks run two at a time, each in a folder of its own, and the longest chain goes first. That chain is line X at the five trim codes, then the first two TDC conversions side by side (the fast rail and 0.15 V below it), then the conversions of the secant search. The DCO decks and the divider fill the other slot. The DCO table, the steps and the search are the same as before, so every figure is kept.
- Line X and the TDC conversions run at a 2 ps maximum step instead of 1 ps. On the same conversion at tt this moved the pump's charge by 0.3 %, 9 tau2 on falling edges by 0.07 % and tau1 by 0.15 %, left the code unchanged and moved the X0 to Y0 offset by 0.05 ps. The lock point is still the zero between the two conversions that bracket it. At ff the first conversion at 2 ps stopped on a too-small time step at REF behind its 2 kOhm source, the trap ringing that the divider and mux benches met there, so ff keeps 1 ps on these decks.
- The noise transients run at a 1 ps step instead of 0.5 ps. At tt this gave the same impulse sensitivity within 1 % and a jitter of 1.250 ps against 1.249 ps, in half the time. The numerical floor of the sensitivity rose from 1 % to 5 % of its peak.
- The noise runs and the model's starts go on side by side as workers after the fit, which leaves the starts and the noise inputs unchanged.
- A start of the model now ends once its lock flag has stayed up over a whole check interval of 100 reference cycles, checked every 0.25 us from 1 us. After a dropout only intervals that begin after the reference returns count, so the relock is kept. A start that never locks still runs to its stop, as the trim fault's do. In every start of the clean-clone run and of the trim fault's runs, band, trim and the lock flag stayed put after the lock (the dropout aside) and FINE wandered over 5 to 7 codes, so the rest of the run bought nothing. At tt and ss cold16 now ends at 6.75 us instead of 8.5 us, and at ss the three starts without a dropout end at 4.0 us instead of 6 us.

## What we kept

- The DCO table keeps every band at fine 0 and 511, with 1.2 settling periods and two measured periods a setting. The dco bench now measures its table on the same decks. In the sign-off run's waveforms at tt the first period after a code change was off by up to 1.6 % and the second by up to 0.3 %, and at the top range one settled period differed from the next by up to 0.3 % from the time step alone. A shorter settling time or a single measured period would have loosened the table.
- The DCO decks keep their 2 ps step, above which the ring's buffers ring under trap.
- The DLL search keeps three conversions. At tt the speed error was far from linear between the fast rail and the lock point, and the lock point from the rail and one conversion below it lay 16 mV from the bracketed one.
- The model's starts keep their 20 ps step. At 50 ps the cold start at tt ended its trim search one code higher and locked 80 ns earlier.
- The TDC conversions keep 2 ps at tt and ss. At 3 ps both conversions we tried at tt (the control at 0.55 V and at 0.30 V) stopped on a too-small time step at REF, 0.17 and 0.19 ns into the run.
- The conversions keep their length of 0.92 of a reference period. The reading needs every tap's falling edge, and line X's last one falls at 2.17 to 2.19 ns of the 2.35 ns run at tt, so at most 0.15 ns (6 %) could go. Cut at 2.1 ns, the waveforms of model_before_tt lose that edge.
- The DLL search cannot take fewer than three conversions, whatever its start. The settling walk starts from the conversion at the fast rail, and the lock point needs two more that bracket it.
- The divider deck keeps 50 DCO periods. At ss its first output edge after the start came at 2.56 ns and the last one averaged at 7.56 ns of the 7.8 ns run.
- We did not fit the table from fewer bands. Fitting each range's periods from its single-bit bands with a quadratic term (seven bands of 32) left errors up to 0.15 % against the dco bench's nine-period tables at 67bb450, and nine bands up to 0.09 %, with fine spans within 1 to 2 %. The measured bands would need four or more cycles each to keep that accuracy, so the table would cost about 40 % of today's. We have not tried it, because the lock band, the fine gain and the band search of the starts would move with the fit.

## Cost now

Runs of `signoff sim signoff/kadra.toml model` on the shared machine, with two decks at a time and other benches running beside it. CPU is user plus system time of the whole bench.

| Run | Corner | CPU minutes | Wall minutes |
|---|---|---|---|
| Before, alone | tt | 28.2 | 38.0 |
| Before, clean-clone sign-off run | tt | not recorded | 34.7 |
| Before, clean-clone sign-off run | ss | not recorded | 42.8 |
| Before, clean-clone sign-off run | ff | not recorded | 38.7 |
| Light load | tt | 15.9 | 9.4 |
| Heavy load | tt | 22.2 | 12.3 |
| Planted trim fault, heavy load | tt | 22.6 | 13.8 |
| Heavy load, new DLL pump | tt | 19.9 | 11.7 |
| Heavy load, new DLL pump | ss | 27.2 | 14.8 |
| Heavy load, new DLL pump, three decks at a time | ff | 28.7 | 13.3 |

The same decks cost up to 40 % more CPU when the machine is full, so the CPU figures move with the load. The chain of TDC conversions sets the wall time of the block measurements, about 5 minutes of the 6 to 10 they take. After the fit the noise runs set the wall time at tt, and the four starts of the model at ss and ff.

The runs below were made at 7ac0c2b (before) and at 25822be (after the starts end at the lock), with two decks at a time. The model's code at 7ac0c2b is that of 67bb450, so the clean-clone run serves as the one before at ss and ff. Load is the number of busy threads from `uptime` on the 8 cores during the run, and ngspice CPU is the sum over the bench's decks. Every figure that the bench prints, rows and parameters alike, came out the same after the change, except the FINE code that a start settles on, read earlier: trim0 at ss ended on 209 instead of 208, and cold16 and trim0 at ff on 105 instead of 106. The bandwidth and peaking printed from those codes did not change in their printed digits.

| Run | Corner | ngspice CPU (min) | CPU (min) | Wall (min) | Load (threads) |
|---|---|---|---|---|---|
| Clean-clone sign-off run at 67bb450, before | tt / ss / ff | not recorded | not recorded | 18.8 / 25.6 / 20.3 | 9 to 12 |
| model_before_tt | tt | about 16.1 | 16.8 | 9.3 | 1 to 6 |
| model_before_ss, at 7ac0c2b in a second clone | ss | 23.1 | 24.1 | 12.9 | 7 to 8 |
| model_after_tt | tt | 19.2 | 19.9 | 11.6 | 7 to 8 |
| model_after_ss | ss | 25.2 | 26.3 | 14.1 | 7 to 8 |
| model_after_ff | ff | 22.0 | 23.0 | 12.3 | 4 to 8 |
| Planted trim fault, one deck at a time, fault_model_tt | tt | 17.1 | 17.9 | 18.5 | 7 to 8 |

With the planted trim fault (one fin on the trim DAC's top bit) the cold start at tt still raised cal_fail, ended its trim search on code 31 and never raised the lock flag, so it ran to its stop and lock_cold failed at 8.496 us (relock 2.497 us).

At tt the change only shortens cold16, by about 20 s of CPU, which the heavier load of the later run more than hid. At ss and ff it takes a third to a half off each of the three starts without a dropout, which end at 4.0 us (ss) and 3.25 us (ff). At ss the four starts took 241 CPU seconds against 359 before, while the same block decks cost up to 50 % more in the run after the change than in the one before, from the load alone, so the totals of the two runs cannot be compared. The bench stays well over its plan of 10 CPU minutes a corner. The TDC conversions, the DCO table and the noise transients, which make up 80 % of it, are each at the shortest step and length that we found to keep their figures, and the next cut would be the fitted DCO table described above. The time-out in signoff/kadra.toml is 45 minutes, three times the longest wall time after the change, because the clean-clone run took 25.6 minutes at ss under a heavier load than ours.
