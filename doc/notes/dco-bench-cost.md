# Cost of the dco bench

The dco bench measures the DCO's tuning table (every band at fine 0 and 511), the fine gain and supply power in the band nearest 6.4 GHz, and the duty of dco_out at 6.4 GHz in each range that reaches it, with the divider, mux and output buffer as load. The rows dco_low, dco_high and dco_overlap come from the table. In the clean-clone sign-off run at 67bb450 it took 23.6, 32.0 and 17.8 wall minutes at tt, ss and ff, against a plan of 8 CPU minutes a corner.

## Where the time went

The table is one probe deck and one long transient a range, each on the DCO with the divider's and mux's input inverters as its load (87 devices). The codes step through 2 kOhm inside the transient, so no deck pays for a start-up per setting. Every deck runs at a maximum step of 2 ps or less, so the cost follows the simulated time. Before the change each setting took eleven estimated periods plus 10 %: two to settle and nine to measure, with every whole cycle in the window used (at least eight).

| Deck (tt, before) | Simulated (ns) | Time points | Devices | ngspice CPU (s) |
|---|---|---|---|---|
| Probe, 8 settings | 16.1 | 8,106 | 87 | about 15 |
| Range 0, 64 settings | 210.2 | 105,489 | 87 | 246 |
| Range 1 | 145.7 | 73,248 | 87 | 180 |
| Range 2 | 101.7 | 51,279 | 87 | 91 |
| Range 3 | 72.2 | 42,143 | 87 | 79 |
| Fine gain and power, 2 settings | 7.5 | 4,887 | 87 | 6 |
| Duty, bands 58 and 68 | 3.0 each | 1,515 each | 355 | 10 and 9 |

The range decks took 596 of the bench's 668 CPU seconds.

## What we changed

The table is now measured on the model bench's own decks and windows (model/measure.tcl): each setting settles for 1.2 estimated periods and is measured over two whole cycles, in a window of 4.2 estimated periods plus 15 %. The range decks fell from 272,000 to 110,000 time points at tt. Both benches now produce the same table from the same decks, and in the runs after the change the two tables agreed to the last printed digit at every corner. The probe, the fine-gain and power deck, the duty decks and the 2 ps step are unchanged.

We checked the windows on the old runs' own waveforms, whose windows hold nine periods after every code change:

- At tt the first whole period after a change was off the settled mean by up to 3.4 %, the second by up to 0.29 % and every later one by up to 0.17 %. The later scatter comes from the time step, not from settling, and it does not shrink with more settling time. A window that starts 1.2 periods after the change never holds the first period.
- Two cycles taken 1.2 periods after the change, read from the same waveforms, moved a band end by up to 0.09 % at tt, 0.18 % at ss and 0.21 % at ff against the eight-cycle mean. Four cycles would hold it within 0.05 to 0.12 %, but at 7.1 estimated periods a setting instead of 4.8 the bench would exceed its 8 minutes at ss.

In the runs after the change no band end moved by more than 0.13 % (0.03 % rms) at any corner. The overlap row moves most, because it divides the difference of two band ends by the fine span of about 3 %. It moved by 0.7, 0.8 and 1.3 points against a limit of 10 % and values of 37 % and more.

## Figures before and after

Before is the run dco_before_tt at tt and the clean-clone sign-off run at 67bb450 at ss and ff (the bench's code is the same, and dco_before_ss at 7ac0c2b gave the same figures). After is dco_after_tt, dco_after_ss and dco_after_ff, all at 25822be.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| f_min_ghz | 2.8847 | 2.8847 | 1.7947 | 1.7947 | 4.9268 | 4.9266 |
| f_max_ghz | 14.4447 | 14.4480 | 8.9424 | 8.9439 | 23.3137 | 23.3410 |
| overlap_min_pct | 47.19 | 47.88 | 54.25 | 53.47 | 37.09 | 38.34 |
| band_6g4 | 68 | 68 | 110 | 110 | 18 | 18 |
| kdco_mhz_per_lsb | 0.3698 | 0.3695 | 0.4675 | 0.4680 | 0.4156 | 0.4158 |
| fine_span_pct | 2.923 | 2.920 | 3.693 | 3.685 | 3.186 | 3.208 |
| power_mw | 0.3820 | 0.3821 | 0.4132 | 0.4131 | 0.2321 | 0.2322 |
| high_min_ps | 76.42 | 76.43 | 79.73 | 79.75 | 72.49 | 72.48 |
| low_min_ps | 75.26 | 75.29 | 71.71 | 71.72 | 83.71 | 83.70 |
| duty_pct | 51.80 | 51.81 | 54.10 | 54.10 | 46.41 | 46.41 |

The fine gain and the duty come from their own decks, which did not change. They moved because the band nearest 6.4 GHz sets the fine-gain windows and the duty decks take their fine code from the table (band 68 at fine 354 instead of 348 at tt, band 110 at 213 instead of 210 at ss).

## What we kept

- The 2 ps step. The ring's buffers ring under trap above it (see the note on DCO runs aborted with large time steps).
- Every band at both ends of the fine code. The overlap row needs both ends of every band. A fit of each range from its single-bit bands with a quadratic term left errors up to 0.14 % in the top range, as large as the two-cycle scatter, so it would not be cheaper for the same accuracy.
- The fine-gain deck's 20 measured cycles, since the fine gain at one band is a difference of two close frequencies.

## Cost now

Runs of `signoff sim signoff/kadra.toml dco` on the shared 8-core machine with other benches running. CPU is user plus system time of the whole bench, and ngspice CPU is the sum over its decks. Load is the number of busy threads from `uptime` during the run.

| Run | Corner | ngspice CPU (min) | CPU (min) | Wall (min) | Load (threads) |
|---|---|---|---|---|---|
| Clean-clone sign-off run, before | tt / ss / ff | not recorded | not recorded | 23.6 / 32.0 / 17.8 | 9 to 12 |
| dco_before_tt | tt | 10.6 | 11.1 | 11.2 | 1 to 6 |
| dco_before_ss, at 7ac0c2b in a second clone | ss | 21.0 | 21.8 | 22.6 | 7 to 8 |
| dco_after_tt | tt | 4.4 | 4.9 | 4.9 | 5 |
| dco_after_ss | ss | 8.0 | 8.4 | 8.6 | 7 to 8 |
| dco_after_ff | ff | 4.3 | 4.7 | 4.8 | 7 |

At ss, the slowest corner, the bench now takes 8.4 CPU minutes at a load of 7 to 8 threads, where the same decks cost up to 30 % more than on an idle core, against 21.8 before. The time-out in signoff/kadra.toml is 25 minutes, about three times the longest wall time after the change.
