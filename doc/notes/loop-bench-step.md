# Whole-loop step and length

Every whole-loop transient (the loop, refloss and mux main runs and the presets' free run) now runs at a 3 ps maximum step instead of 2 ps. The block decks of the preset searches keep 2 ps: the band search's DCO deck, the divider delay, and the line X trim and DLL lock-point searches of the worker. The loop bench keeps 2 settling cycles and 30 acted-on cycles. The lengths of refloss and mux are unchanged.

## Step

The step is kept in two tables in benches/lib/kadra.tcl, `max_step` for the block decks and `loop_step` for the whole loop, both set per corner. With 3 ps on every deck the band search's first DCO deck stopped at ff with "Timestep too small" on the bypass input, a static net behind the 2 kOhm source resistance, so the block decks stay at 2 ps. The whole loop ran at 3 ps at every corner.

The free run must use the main transient's step, because the ring's frequency moves with the step and the free run's DIV edges place REF and are checked against the main run's to within 2 ps. We ran the free-run decks of the 2 ps loop runs at f3961d6 (the runs that made the previous table) again at 3 ps, outside the bench, from the same operating points and codes:

| Corner | DCO at 2 ps (GHz) | DCO at 3 ps (GHz) | Shift | Last DIV edge moved |
|---|---|---|---|---|
| tt | 6.399743 | 6.400518 | +121 ppm | −0.66 ps at 5.9 ns |
| ss | 6.400142 | 6.404208 | +635 ppm | −2.75 ps at 5.1 ns |
| ff | 6.400113 | 6.400222 | +17 ppm | +0.15 ps at 5.9 ns |

At ss a 2 ps free run would have failed the edge check of a 3 ps main run. The preset key now hashes both steps, and the table was made again from the 3 ps loop runs below, which searched afresh. Band, trim and DLL control came out as before at every corner. The fine code moved to absorb the ring's shift: 351 to 352 at tt, 236 to 244 at ss and 377 to 378 at ff.

## Agreement with 2 ps

We compared each 3 ps loop run with the 2 ps loop run at f3961d6 that made the previous table. The code that writes the deck has not changed since then, only the measurement code, so both ran the same deck text, each with the presets searched at its own step, and both place the first acted-on REF edge 30 ps behind the lock code's nominal lag. Codes are the TDC codes captured in each acted-on cycle, lags the DIV lag behind REF in the same cycle.

| Corner | Worst code difference, cycles 0 to 25 | Worst lag difference | Settled code, 2 ps / 3 ps | Settled lag, 2 ps / 3 ps |
|---|---|---|---|---|
| tt | 1 (12 of 26 cycles) | 1.31 ps | 42.00 / 41.50 | 117.13 / 116.79 ps |
| ss | 1 (5 of 26 cycles) | 1.27 ps | 41.00 / 41.00 | 115.25 / 113.87 ps |
| ff | 1 (5 of 26 cycles) | 0.94 ps | 41.00 / 41.25 | 116.40 / 116.87 ps |

The settled figures are the means of each run's last eight cycles. In lock the loop dithers between codes 41 and 42, and the one-code differences fall in that dither and in the steepest cycles of the step response, where the lag crosses a code edge. The settled lags differ by 0.34, 1.38 and 0.47 ps at tt, ss and ff, at most half a step, and at ss both runs settle at code 41.

| Figure | tt, 2 ps / 3 ps | ss, 2 ps / 3 ps | ff, 2 ps / 3 ps |
|---|---|---|---|
| lock_ns | 15.0 / 15.0 | 17.5 / 20.0 | 22.5 / 22.5 |
| code_lag_error_lsb | 1.39 / 1.43 | 1.30 / 1.42 | 1.65 / 1.64 |
| count_errors, sign_errors | 0, 0 / 0, 0 | 0, 0 / 0, 0 | 0, 0 / 0, 0 |
| model_error_pct | 6.32 / 3.98 | 3.99 / 2.97 | 4.57 / 5.77 |
| tdc_step_fit_ps | 2.676 / 2.679 | 2.639 / 2.773 | 2.697 / 2.674 |
| power_mw | 0.597 / 0.598 | 0.741 / 0.742 | 0.659 / 0.660 |
| initial_error_ps | 26.91 / 27.37 | 29.13 / 30.33 | 27.30 / 26.96 |

model_error_pct moved by up to 2.3 points, well inside the row's 20 %, with the comparison now over 26 cycles. The lock at ss moved by one cycle because of the settled lag, not the response. Cycle 7 had the same lag in both runs (119.43 and 119.41 ps), which lay 4.18 ps from the 2 ps run's settled lag and 5.54 ps from the 3 ps run's, against the 5.5 ps (two steps) that lock allows. Cut to the same 26 cycles, the 2 ps run settles at 114.92 ps and still locks at 17.5 ns, so the move comes from the step. At 2 ps the settled lag at ss also drifted up by 1.5 ps between cycles 17 and 20, at the same code.

refloss at 3 ps gave the same flag, held code and restored code as at 2 ps. The 2 ps runs at ss and ff were made for this comparison at 7ac0c2b, with the previous table, and the one at tt is the run from that table at tt.

| Figure | tt, 2 ps / 3 ps | ss, 2 ps / 3 ps | ff, 2 ps / 3 ps |
|---|---|---|---|
| flag_periods | 3.051 / 3.05 | 3.051 / 3.05 | 3.051 / 3.051 |
| code_lag_error_lsb | 1.15 / 0.92 | 0.97 / 0.96 | 1.53 / 1.52 |
| held_fine (the preset) | 351 / 352 | 236 / 244 | 377 / 378 |
| fine_changes, restore_error_lsb | 0, 0 / 0, 0 | 0, 0 / 0, 0 | 0, 0 / 0, 0 |
| hold_shift_ppm | +109 / +125 | +161 / +192 | +196 / +374 |
| DCO while held (GHz) | 6.398942 / 6.399414 | 6.399869 / 6.400004 | 6.399765 / 6.399537 |

FINE dithers between the preset and 3 to 6 codes above it before the loss, and the held code is the lower one, so the DCO runs faster while held in every run. The held frequencies of the two steps lie within 74 ppm of each other. The shift is taken against the mean frequency of the four cycles before the loss, while FINE still moves. At ff that mean came out 214 ppm lower at 3 ps, where the TDC read 40, 40, 41 and 42 in those cycles against 40, 40, 40 and 41 at 2 ps. hold_shift_ppm has no row.

mux at 3 ps gave CLK_OUT's shortest phase as 74.50, 74.58 and 71.21 ps at tt, ss and ff, against 74.74, 74.53 and 71.43 ps at 2 ps in the clean-clone sign-off run at 67bb450, with both switches ending on the selected clock. The mux state rose 13.80, 13.82 and 13.79 ns after the bypass write and fell 6.29, 6.31 and 6.28 ns after the DCO write.

## Length

The lock row counts 16 cycles of hold within two steps of the settled lag, and ff locks 9 cycles after the first acted-on REF edge, so the run needs at least 25 acted-on cycles. The comparison runs above were made with 26 acted-on cycles. We went back to 30, because the model-agreement row is defined over 30 reference cycles of the phase-step response, and a shorter run would compare fewer. The settled code, the power and the model comparison take the last eight cycles, the model runs the same cycles as the transistors, and count and sign errors cover every acted-on cycle.

refloss and mux keep their lengths, which their figures set:

- refloss runs one reset cycle and 4 cycles in lock, because the restored code is the one FINE held four updates before the loss, then 4 periods for the flag (the row's limit) and 1.5 periods of hold after it, so that a flag at the limit still leaves one period to judge the held frequency.
- mux writes the bypass request at cycle 1, which the logic passes on at the fifth REF edge and REF reaches CLK_OUT about two edges later. The write back to the DCO comes at cycle 8, the first at which the two REF periods before it lie on CLK_OUT, and the run ends 4 periods later, about 1.5 periods after the switch (2.5 periods after the write at tt), so the last half period is on the DCO.

## Cost

Runs of `signoff sim` on the shared 8-core machine. Load is the one-minute load average from `uptime` at the start and end of each run, the three runs of a batch included. CPU is ngspice's own for the main transient and user plus system of the whole bench. The loop runs searched their presets with `PRESET_WORKERS=1` (17 to 21 minutes of their wall time), since the key changed.

The loop at tt from the committed table took 31.5 ngspice CPU minutes and 32.5 wall minutes with only the three runs of its batch on the machine, about 73 ms a point against the 56 ms that 1,755 devices at 32 us would give. That is still above the budget's 30 minutes a corner, and refloss and mux, at 12.3 to 13.5 CPU minutes, sit at or a little above their 12.

| Bench | Corner | Step | Points | ngspice CPU (min) | Bench CPU (min) | Wall (min) | Load | Run |
|---|---|---|---|---|---|---|---|---|
| loop, 30 cycles | tt | 2 ps | 40,826 | 47.4 | not recorded | 49.8 | 9 to 12 threads | clean-clone sign-off run at 67bb450 |
| loop, 30 cycles | ss | 2 ps | 41,820 | 46.8 | not recorded | 49.3 | 9 to 12 threads | clean-clone sign-off run at 67bb450 |
| loop, 30 cycles | ff | 2 ps | 42,772 | 48.3 | not recorded | 50.1 | 9 to 12 threads | clean-clone sign-off run at 67bb450 |
| loop, 26 cycles | tt | 3 ps | 25,717 | 37.7 | 54.0 | 55.0 (37.9 after the searches) | 6.4 to 8.0 | build/signoff/loop_tt |
| loop, 26 cycles | ss | 3 ps | 24,583 | 35.4 | 55.8 | 56.8 (35.5 after the searches) | 6.4 to 5.4 | build/signoff/loop_ss |
| loop, 26 cycles | ff | 3 ps | 26,800 | 40.3 | 57.5 | 58.6 (40.4 after the searches) | 6.4 to 5.2 | build/signoff/loop_ff |
| refloss | tt | 2 ps | 13,594 | 16.5 | not recorded | 18.0 | 9 to 12 threads | clean-clone sign-off run at 67bb450 |
| refloss | ss | 2 ps | 14,452 | 15.3 | not recorded | 17.0 | 9 to 12 threads | clean-clone sign-off run at 67bb450 |
| refloss | ff | 2 ps | 14,258 | 15.6 | not recorded | 16.8 | 9 to 12 threads | clean-clone sign-off run at 67bb450 |
| refloss | tt | 3 ps | 9,730 | 12.3 | 12.9 | 13.3 | 3.6 to 6.3 | build/signoff/refloss_tt |
| refloss | ss | 3 ps | 9,675 | 12.3 | 12.9 | 13.3 | 3.6 to 6.3 | build/signoff/refloss_ss |
| refloss | ff | 3 ps | 10,132 | 13.0 | 13.7 | 14.0 | 3.6 to 3.7 | build/signoff/refloss_ff |
| mux | tt | 2 ps | 15,592 | 16.9 | not recorded | 18.2 | 9 to 12 threads | clean-clone sign-off run at 67bb450 |
| mux | ss | 2 ps | 16,501 | 16.7 | not recorded | 18.0 | 9 to 12 threads | clean-clone sign-off run at 67bb450 |
| mux | ff | 2 ps | 16,028 | 15.7 | not recorded | 16.8 | 9 to 12 threads | clean-clone sign-off run at 67bb450 |
| mux | tt | 3 ps | 10,868 | 12.5 | 13.4 | 13.4 | 1.5 to 5.0 | build/signoff/mux_tt |
| mux | ss | 3 ps | 11,022 | 12.8 | 13.7 | 13.7 | 1.5 to 4.8 | build/signoff/mux_ss |
| mux | ff | 3 ps | 11,130 | 13.5 | 14.4 | 14.4 | 1.5 to 3.5 | build/signoff/mux_ff |
| refloss, for the comparison | ss | 2 ps | 14,452 | 16.6 | 17.6 | 17.6 | 1.0 to 2.8 | build/base/build/signoff/refloss2_ss, at 7ac0c2b |
| refloss, for the comparison | ff | 2 ps | 14,258 | 16.3 | 17.1 | 17.1 | 1.0 to 3.4 | build/base/build/signoff/refloss2_ff, at 7ac0c2b |
| loop, 26 cycles, from the table | tt | 3 ps | 25,717 | 31.5 | 32.5 | 32.5 | 2.1 to 3.1 | build/signoff/loopc_tt |

## A 4 ps step, tried and not kept

A 10 ns stretch of the tt loop deck from the sign-off run at 5726fe1, run outside the bench from the same start state, took 2,893 points and 258 CPU seconds at 4 ps against 3,634 points and 335 seconds at 3 ps. The ring's period moved by 0.01 ps and the DIV edges by at most 0.1 ps, so we ran the loop bench at 4 ps at every corner, with the presets searched afresh.

| Figure | tt, 3 ps / 4 ps | ss, 3 ps / 4 ps |
|---|---|---|
| lock_ns | 15.0 / 15.0 | 17.5 / 17.5 |
| code_lag_error_lsb | 1.43 / 1.52 | 1.42 / 1.30 |
| settled_code | 41.50 / 41.62 | 41.00 / 41.00 |
| settled_delay_ps | 116.78 / 117.18 | 113.91 / 114.85 |
| model_error_pct | 5.73 / 9.27 | 2.76 / 3.87 |
| tdc_step_fit_ps | 2.685 / 2.685 | 2.781 / 2.707 |
| power_mw | 0.598 / 0.599 | 0.742 / 0.743 |
| count_errors, sign_errors | 0, 0 / 0, 0 | 0, 0 / 0, 0 |
| Main transient points | 29,345 / 23,301 | 27,972 / 22,609 |
| Main transient CPU (min) | 50.4 / 42.3 | 47.9 / 38.8 |

The 3 ps figures are from the clean-clone sign-off run at 5726fe1 (13 to 14 threads on the 8 cores for part of it), the 4 ps ones from `signoff sim` runs at a load of 8 to 10 (build/signoff/loop4_tt and loop4_ss in a copy at fb34567 with only the step changed). The preset fine code moved from 352 to 353 at tt and stayed at 249 at ss.

At ff the main transient stopped with "Timestep too small" at 0.78 ns with 4 ps and at 8.53 ns with 3.5 ps, both after their own preset searches. Since the run at ff is the last whole-loop bench to start in the sign-off run, a coarser step at tt and ss alone would not shorten it, and the model comparison at tt moved by 3.5 points. The loop keeps 3 ps at every corner.
