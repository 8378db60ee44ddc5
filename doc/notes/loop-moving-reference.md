# Loop bench judged lock against a moving reference

The loop bench took the mean lag of the whole loop's last eight cycles as the settled phase and judged lock, the initial error and the model comparison against it. The filter's zero (K_I/K_P = 0.0299, 1.9 MHz) has a time constant of about 34 reference cycles, longer than the 30 cycles that the bench runs, so the last cycles still lie in the integrator's tail. The model at the tt presets, started 27 ps late, averages −4.62 ps over cycles 22 to 29 and −1.88 ps over cycles 100 to 119. The run's own end was therefore about a step off its final phase, the initial error read 9 to 12 % high and lock was judged against a reference that moved with the run.

## Fix

Lock, the initial error and the model comparison now refer to code 42's lag from the worker's block measurement (`lag42_ps`, the midpoint of the thresholds below and above code 42). The model's response is taken from the centre of its own straight-line code 42, offset plus 41.5 steps, and the model is started at the transistor run's initial error against that reference. The bench prints the last cycle's lag less the reference as `residual_ps` and `residual_lsb`, and the mean of the last eight cycles only as information (`last8_lag_ps`, `last8_code`).

## Worker's TDC inputs

A fixed reference is only as good as the block measurement behind it. The worker converted with the tdc bench's inputs, REF and DIV from 20 ps edges behind 2 kOhm. In the loop REF comes from the same source with the mux's input inverter on the net, and DIV_CLK from the divider's retiming flop. One-off conversions at tt (trim 16, control 0.40150 V) gave these edges at the TDC inputs, 10 % to 50 % of the supply:

| Conversion | REF edge | DIV edge | Line Y tap 0 after DIV | Line X tap 0 after REF |
|---|---|---|---|---|
| tdc bench's sources | 8.25 ps | 8.10 ps | 47.84 ps | 47.93 ps |
| retiming flop on DIV, mux inverter on REF | 8.48 ps | 1.56 ps | 45.33 ps | 47.98 ps |

The sharp DIV edge moves every line Y tap 2.5 ps earlier, which raises every threshold by the same amount. The worker's conversion now drives DIV from the retiming flop (clocked at 6.4 GHz, its data low for one DIV pulse) and loads REF with the mux's inverter. Run alone at the tt preset codes, the worker gave `lag42_ps` 118.25 ps and a step of 2.7557 ps, against 115.69 ps and 2.7557 ps with the old inputs, so the step is unchanged and code 42's lag rose by 0.93 step. The bench prints the loop's own REF and DIV_CLK edges (`ref_edge_ps`, `div_edge_ps`) beside the worker's (`block_ref_edge_ps`, `block_div_edge_ps`).
