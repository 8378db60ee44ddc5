# Line X trim DAC too narrow for a 1.3 times untrimmed step

The logic bench's case r7_untrimmed_13 scales the tt trim table so that the untrimmed step is 1.3 times 2.75 ps. The TDC gain calibration must then find a code whose step is 0.769 of the code-16 step, short of the end code, because a search that ends at an end code raises cal_fail. With today's DAC the fastest code gives 0.803, so the case fails with trim 31 and a 2.87 ps step.

## Cause

The DAC's output current is a fixed leg of 26 fins plus binary legs of 1 to 16 fins, so the code-16 current is 42 units and code 31 gives only 1.36 times it. Line X's delay falls more slowly than the current rises (about I to the power -0.73 at the fast end), so the current range sets the reach.

## First attempt: a smaller fixed leg

We ran line X's delay deck (the tdc library's line_x_delay, tt, 1 ps) on copies of the netlist with the fixed leg cut and the PMOS diode narrowed so the code-16 current per fin stays near today's. The runs were made outside the benches and the product circuit is unchanged.

| Fixed leg, PMOS diode | Code 0 | Code 16 | Code 30 | Code 31 | Step a code at 16 |
|---|---|---|---|---|---|
| 26 fins, 8 fins (today) | 1.464 | 2.754 ps | 0.813 | 0.803 | 1.8 % |
| 16 fins, 6 fins | 1.755 | 2.722 ps | 0.773 | 0.762 | 2.3 % |
| 14 fins, 6 fins | | 2.859 ps | 0.758 | 0.747 | 2.5 % |

Codes other than 16 are given as a fraction of the code-16 step. A 14-fin leg reaches 0.758 at code 30 (0.770 at code 29), so the 1.3 times case would end one code short of the end code, and a smaller leg only widens the slow end (1.755 at code 0 with 16 fins), so the 0.7 times case stays covered. The cost is resolution, since one code then moves the step by 2.5 % at the centre against 1.8 % today. That is still inside the gain calibration's budget once the multiplier takes up the rest, but the 2.67 to 2.83 ps window of the plan leaves only about one code of measurement error.

## Still to do

The 14-fin leg needs its diode re-centred so that code 16 gives 2.75 ps again, and the change moves every figure that depends on the trim: the tdc bench's trim search, the model's trim table at every corner, the logic bench's parameter sets and the whole-loop preset table. It is left for a run that rebuilds all of them together.
